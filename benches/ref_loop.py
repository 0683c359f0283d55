# ==============================================================================
# ref_loop.py : reference loop gain from the double injection
# ==============================================================================

import numpy as np

from measure import read_raw, report
from measure.signals import MeasureError

RAW_NAME = "ref_loop.raw"
RETURN_NODE = "v(vbn)"
GATE_NODE = "v(vbn2)"
BREAK_CURRENT = "i(vinj)"


def sweeps(raw):
    if len(raw.plots) < 2:
        raise MeasureError(f"{raw.path}: needs the voltage and the current injection sweeps, "
                           f"holds {len(raw.plots)} plot")
    voltage, current = raw.plots[-2:]
    for plot in (voltage, current):
        if not plot.is_complex or plot.names[0].lower() != "frequency":
            raise MeasureError(f"{raw.path}: plot '{plot.plotname}' is not an AC sweep")
    frequency = voltage.time
    if len(frequency) < 2:
        raise MeasureError(f"{raw.path}: the sweep holds {len(frequency)} point, too few for a peak")
    if current.points != voltage.points or not np.allclose(current.time, frequency):
        raise MeasureError(f"{raw.path}: the two sweeps have different frequencies")
    return frequency, voltage, current


def loop_gain(raw):
    frequency, voltage, current = sweeps(raw)

    # Voltage injection, the return at VBN against the drive at M2's gate
    ratio_voltage = -voltage.vector(RETURN_NODE) / voltage.vector(GATE_NODE)

    # Current injection of 1 A into the gate side, split between the two sides
    into_return = current.vector(BREAK_CURRENT)
    ratio_current = into_return / (1.0 - into_return)

    # Middlebrook's combination gives the return ratio T of a negative loop,
    # so the gain of this positive loop is -T
    ratio = (ratio_voltage * ratio_current - 1.0) / (ratio_voltage + ratio_current + 2.0)
    return frequency, -ratio


def measure(folder):
    frequency, gain = loop_gain(read_raw(folder / RAW_NAME))
    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    return {
        "gain_max": magnitude[peak],
        "dc_gain": gain[0].real,
        "peak_hz": frequency[peak],
    }


def main():
    for name, value in measure(report.run_dir()).items():
        report.figure(name, value)


if __name__ == "__main__":
    report.run(main)
