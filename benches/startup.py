# ==============================================================================
# startup.py : reference settling and start-up injection
# ==============================================================================

import numpy as np

from measure import read_raw, report
from measure.signals import MeasureError, mean_between, settle_time

RAW_NAME = "startup.raw"
REFERENCE = "i(@n.xdut.xm2.nsg13_lv_nmos[ids])"
STARTUP = "i(@n.xdut.xms3.nsg13_lv_nmos[ids])"
TOLERANCE = 0.02
FINAL_WINDOW = 5e-6
FINAL_DRIFT = 0.002


def final_value(time, current, label):
    end = time[-1]
    start = end - FINAL_WINDOW
    if start <= time[0]:
        raise MeasureError(f"run ends at {end:g} s, too short for a {FINAL_WINDOW:g} s final window")
    window = current[time >= start]
    value = mean_between(time, current, start, end)
    if value == 0 or np.ptp(window) > FINAL_DRIFT * abs(value):
        raise MeasureError(f"{label} still moves over the last {FINAL_WINDOW * 1e6:g} us "
                           f"({window.min():g} A to {window.max():g} A)")
    return value


def measure(folder):
    raw = read_raw(folder / RAW_NAME)
    time = raw.time
    reference = raw.vector(REFERENCE)
    startup = np.abs(raw.vector(STARTUP))

    final = final_value(time, reference, "reference current")
    # ngspice writes no point at 0 after uic, so the first sample stands in for
    # the start of the ramp and its time is added back
    settle = time[0] + settle_time(time, reference, final, tol_rel=TOLERANCE)
    injection = mean_between(time, startup, time[-1] - FINAL_WINDOW, time[-1])

    return {
        "settle_us": settle * 1e6,
        "inject_pct": 100 * injection / abs(final),
        "iref_ua": final * 1e6,
    }


def main():
    for name, value in measure(report.run_dir()).items():
        report.figure(name, value)


if __name__ == "__main__":
    report.run(main)
