# ==============================================================================
# wake.py : output settling after sleep, code held
# ==============================================================================

import numpy as np

from measure import raw, report, signals
from measure.signals import MeasureError

from .fullchip import OUTPUTS, code_at, deck_parameter, logic_level, output_currents, output_traces, peak_ratio, ready_time

RAW_NAME = "wake.raw"
TOLERANCE = 0.02
FINAL_WINDOW = 1e-6
HELD_WINDOW = 1e-6


def main():
    folder = report.run_dir()
    plot = raw.read_raw(folder / RAW_NAME).last
    vddd = deck_parameter(folder, "vddd")
    t = plot.time

    # Sleep request and wake, from the source
    sleep = plot.vector("v(sleep_src)")
    asleep = signals.first_crossing(t, sleep, 0.5 * vddd, "rise")
    wake = signals.first_crossing(t, sleep, 0.5 * vddd, "fall", after=asleep)
    ready = ready_time(plot, vddd)
    if ready > asleep:
        raise MeasureError(f"calibration ends at {ready * 1e6:.1f} us, after the sleep request")
    if not logic_level(t, plot.vector("v(l_pd)"), 0.5 * (asleep + wake), vddd):
        raise MeasureError("the core is not powered down during sleep")

    code_before = code_at(plot, asleep, vddd)
    code_after = code_at(plot, t[-1], vddd)
    if code_after != code_before:
        raise MeasureError(f"the code moved through sleep, {code_before} to {code_after}")

    # Settling of every output to its final value
    final = output_currents(plot, t[-1] - FINAL_WINDOW, t[-1])
    before = output_currents(plot, asleep - HELD_WINDOW, asleep)
    traces = output_traces(plot)
    settle = {name: signals.settle_time(t, traces[name], final[name], tol_rel=TOLERANCE, start=wake)
              for name in OUTPUTS}
    held = {name: 100.0 * (final[name] / before[name] - 1.0) for name in OUTPUTS}

    overshoot = peak_ratio(t, traces, final, wake, t[-1])

    _, worst_settle = signals.worst(settle)
    _, worst_held = signals.worst(held)
    report.figure("settle_us", worst_settle * 1e6)
    report.figure("held_pct", worst_held)
    report.figure("overshoot_pct", 100.0 * (overshoot - 1.0))
    report.figure("code", code_after)


if __name__ == "__main__":
    report.run(main)
