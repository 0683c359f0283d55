# ==============================================================================
# noise.py : output current noise of one trimmed sink
# ==============================================================================

import math

import numpy as np

from measure import report
from measure.signals import MeasureError

from .copy_ratio import check_state, check_trimmed, load_plots, plot_code, search_range

RAW_NAME = "noise.raw"
RBIAS = 60e3
VREF = 0.6

# Band and spot frequencies, as in noise.sp
BAND_LOW = 1.0
BAND_HIGH = 100e3
SPOTS = {"density_1khz_pa": 1e3, "density_100khz_pa": 100e3}
SPECTRUM = "onoise_spectrum"
RESISTOR = "rs_noise"
SINK = "i(vsnk0)"


# ==============================================================================
# Spectrum
# ==============================================================================

def spectrum(plot, name):
    if plot.plotname != "Noise Spectral Density Curves":
        raise MeasureError(f"plot '{plot.plotname}' is not a noise spectrum")
    frequency = plot.time
    density = plot.vector(name)
    position = [entry.lower() for entry in plot.names].index(name.lower())
    if plot.kinds[position] != "voltage-density":
        raise MeasureError(f"{name} is stored as {plot.kinds[position]}, not as a density per root hertz")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise frequencies do not rise from point to point")
    if not (math.isclose(frequency[0], BAND_LOW, rel_tol=1e-6)
            and math.isclose(frequency[-1], BAND_HIGH, rel_tol=1e-6)):
        raise MeasureError(f"the spectrum runs from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
                           f"not {BAND_LOW:g} Hz to {BAND_HIGH:g} Hz")
    if np.any(density < 0):
        raise MeasureError(f"{name} holds negative densities")
    return frequency, density


def density_at(frequency, density, spot):
    if not frequency[0] * (1 - 1e-6) <= spot <= frequency[-1] * (1 + 1e-6):
        raise MeasureError(f"{spot:g} Hz lies outside the spectrum")
    spot = min(max(spot, frequency[0]), frequency[-1])
    return float(np.exp(np.interp(np.log(spot), np.log(frequency), np.log(np.maximum(density, 1e-300)))))


def integrated(frequency, density):
    # Each interval is taken as a power law between its ends, which is exact
    # for white and 1/f noise and matches ngspice's own total
    power = density ** 2
    total = 0.0
    for index in range(len(frequency) - 1):
        f1, f2 = frequency[index], frequency[index + 1]
        p1, p2 = power[index], power[index + 1]
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


# ==============================================================================
# Operating points
# ==============================================================================

def sink_current(plot, index):
    # The sink drives its load source from the minus terminal
    current = -float(plot.vector(SINK)[-1])
    if not current > 0:
        raise MeasureError(f"plot {index} gives the sink {current:g} A, so the reference did not start")
    return current


# ==============================================================================
# Figures
# ==============================================================================

def main():
    master_plot, trimmed_plot, noise_plot = load_plots(RAW_NAME, 3)

    check_state(master_plot, 0, 64)
    master = sink_current(master_plot, 0)
    check_trimmed(trimmed_plot, 1, master, RBIAS)
    output = sink_current(trimmed_plot, 1)
    step = master / 64 / (1 + search_range(master, RBIAS))
    target = VREF / RBIAS
    if abs(output - target) > step:
        raise MeasureError(f"the sink carries {output * 1e6:.3f} uA at code {plot_code(trimmed_plot)}, "
                           f"more than one step from {target * 1e6:.3f} uA")

    frequency, density = spectrum(noise_plot, SPECTRUM)
    _, resistor = spectrum(noise_plot, RESISTOR)
    total = integrated(frequency, density)
    resistor_total = integrated(frequency, resistor)
    if not total > 0:
        raise MeasureError("the sink shows no noise at all")
    if not resistor_total > 0:
        raise MeasureError("the rhigh resistor RS makes no noise, so the model's noise is off")

    for name, spot in SPOTS.items():
        report.figure(name, density_at(frequency, density, spot) * 1e12)
    report.figure("total_na", total * 1e9)
    report.figure("total_ppm", total / output * 1e6)
    report.figure("rs_share_pct", 100 * (resistor_total / total) ** 2)
    report.figure("code", plot_code(trimmed_plot))
    report.figure("output_ua", output * 1e6)


if __name__ == "__main__":
    report.run(main)
