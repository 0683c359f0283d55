# ==============================================================================
# dac_step.py : calibration copy settling after code steps of 32
# ==============================================================================

import numpy as np

from measure import read_raw, report
from measure.signals import MeasureError, crossings, mean_between, settle_time, value_at

RAW_NAME = "dac_step.raw"
TOLERANCE_STEPS = 0.1
# The search gives the pin this long after each code change
DECISION_DELAY = 950e-9
# The final value is the mean over this window before the next change
FINAL_WINDOW = 0.5e-6
STEPS = ((64, 32), (32, 64))


# ==============================================================================
# Edges and codes
# ==============================================================================

def code_changes(plot):
    # Bits 5 and 6 of the logic change together, so either names the instant
    time = plot.time
    supply = plot.vector("v(vdda)")[-1]
    rises = crossings(time, plot.vector("v(code_s5)"), supply / 2, "rise")
    falls = crossings(time, plot.vector("v(code_s5)"), supply / 2, "fall")
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasureError(f"bit 5 rises {len(rises)} and falls {len(falls)} times, "
                           "expected one step down to 32 and one back up")
    return float(rises[0]), float(falls[0])


def code_at(plot, at):
    supply = value_at(plot.time, plot.vector("v(vdda)"), at)
    code = 0
    for bit in (5, 6):
        if value_at(plot.time, plot.vector(f"v(code_n{bit})"), at) < supply / 2:
            code += 1 << bit
    return code


# ==============================================================================
# Settling
# ==============================================================================

def settle_after(time, trace, start, end, code):
    final = mean_between(time, trace, end - FINAL_WINDOW, end)
    if not abs(final) > 0:
        raise MeasureError(f"the copy carries nothing at code {code}")
    step = abs(final) / code
    first = max(int(np.searchsorted(time, start)) - 1, 0)
    inside = slice(first, int(np.searchsorted(time, end, side="right")))
    return settle_time(time[inside], trace[inside], final, tol_abs=TOLERANCE_STEPS * step, start=start)


def copy_settle(plot, down, up):
    time = plot.time
    current = plot.vector("i(vcal)")
    end = time[-1]
    times = []
    for (before, after), start, stop in zip(STEPS, (down, up), (up, end)):
        if code_at(plot, start - 10e-9) != before or code_at(plot, stop - 10e-9) != after:
            raise MeasureError(f"the code around {start * 1e6:g} us is not {before} then {after}")
        times.append(settle_after(time, current, start, stop, after))
    return max(times)


def pin_residual(plot, down, up):
    time = plot.time
    pin = plot.vector("v(cal)")
    final = mean_between(time, pin, up - FINAL_WINDOW, up)
    step = final / STEPS[0][1]
    if not step > 0:
        raise MeasureError(f"the pin sits at {final:g} V at code {STEPS[0][1]}")
    return abs(value_at(time, pin, down + DECISION_DELAY) - final) / step


def main():
    raw = read_raw(report.run_dir() / RAW_NAME)
    if len(raw.plots) != 2:
        raise MeasureError(f"{raw.path} holds {len(raw.plots)} plots where the control block writes 2")
    copy_plot, pin_plot = raw.plots

    report.figure("settle_ns", 1e9 * copy_settle(copy_plot, *code_changes(copy_plot)))
    report.figure("pin_residual_step", pin_residual(pin_plot, *code_changes(pin_plot)))


if __name__ == "__main__":
    report.run(main)
