# ==============================================================================
# powerup.py : calibration figures of the power-up bench
# ==============================================================================

from measure import raw, report, signals
from measure.signals import MeasureError

from .fullchip import (OUTPUTS, code_at, deck_parameter, environment_number, logic_level, output_currents,
                       output_traces, peak_ratio, ready_time)

RAW_NAME = "powerup.raw"

# Bench constants, as in powerup.sp
RAMP = 10e-6
VDD_MIN = 1.08

# Windows
VERIFY_SAMPLE = 30e-9
OUTPUT_DELAY = 20e-6
OUTPUT_WINDOW = 2e-6


# ==============================================================================
# Calibration sequence
# ==============================================================================

def verify_instant(plot, vddd):
    t = plot.time
    calen = plot.vector("v(l_calen)")
    start = signals.first_crossing(t, calen, 0.5 * vddd, "rise")
    end = signals.first_crossing(t, calen, 0.5 * vddd, "fall", after=start)
    instant = end - VERIFY_SAMPLE
    if logic_level(t, plot.vector("v(l_halfen)"), instant, vddd):
        raise MeasureError("the half-LSB sink is still on at the end of calibration, so there is no verify cycle")
    return instant


def calibration(plot, vddd):
    t = plot.time
    instant = verify_instant(plot, vddd)
    code = code_at(plot, instant, vddd)
    range_bit = int(logic_level(t, plot.vector("v(l_range)"), instant, vddd))
    if code == 0:
        raise MeasureError("calibration ended at code 0, so no step can be taken from it")

    pin = signals.value_at(t, plot.vector("v(rbias)"), instant)
    vref = signals.value_at(t, plot.vector("v(vref)"), instant)
    step = pin / code
    ready = ready_time(plot, vddd)
    return {"instant": instant, "code": code, "range": range_bit, "pin": pin, "vref": vref, "step": step, "ready": ready}


# ==============================================================================
# Figures
# ==============================================================================

def main():
    folder = report.run_dir()
    plot = raw.read_raw(folder / RAW_NAME).last
    vdd = environment_number("SIGNOFF_VDD")
    vddd = deck_parameter(folder, "vddd")
    rbias = deck_parameter(folder, "rbias")

    result = calibration(plot, vddd)
    t1 = result["ready"] + OUTPUT_DELAY
    t0 = t1 - OUTPUT_WINDOW
    if t1 > plot.time[-1]:
        raise MeasureError(f"run ends at {plot.time[-1] * 1e6:.1f} us, before {t1 * 1e6:.1f} us (20 us after ready)")

    target = 0.6 / rbias
    currents = output_currents(plot, t0, t1)
    errors = {name: 100.0 * (current / target - 1.0) for name, current in currents.items()}
    _, worst_error = signals.worst(errors)

    # Bound for a resistor anywhere between codes: half a step of the final
    # code plus the largest output distance from the verified pin current.
    pin_current = result["pin"] / rbias
    copy_error = max(abs(current - pin_current) for current in currents.values())
    bound = 100.0 * (0.5 * result["step"] / rbias + copy_error) / target

    supply = -signals.mean_between(plot.time, plot.vector("i(vdda)"), t0, t1)

    # Outputs before READY, held off through reset and the search
    early_peak = peak_ratio(plot.time, output_traces(plot), currents, plot.time[0], result["ready"])

    report.figure("code", result["code"])
    report.figure("range", result["range"])
    report.figure("loop_error_lsb", abs(result["pin"] - result["vref"]) / result["step"])
    report.figure("error_pct", abs(worst_error))
    report.figure("error_signed_pct", worst_error)
    report.figure("bound_pct", bound)
    report.figure("cal_time_us", (result["ready"] - RAMP * VDD_MIN / vdd) * 1e6)
    report.figure("ready_us", result["ready"] * 1e6)
    report.figure("idd_ua", supply * 1e6)
    report.figure("early_peak_pct", 100.0 * early_peak)
    for name in OUTPUTS:
        report.figure(f"{name[1:]}_ua", currents[name] * 1e6)


if __name__ == "__main__":
    report.run(main)
