# ==============================================================================
# startup.py : reference settling and start-up injection
# ==============================================================================

import sys

import numpy as np

from measure import read_raw, report
from measure.signals import MeasureError, mean_between, settle_time

RAW_NAME = "startup.raw"
REFERENCE = "i(vrs)"
STARTUP = "i(@n.xctrl.xms3.nsg13_lv_nmos[ids])"
TOLERANCE = 0.02
FINAL_WINDOW = 5e-6
FINAL_DRIFT = 0.002

# A running reference carries 1.7 uA or more at every corner, and one that
# never started only leakage, under 3 nA. Below this current the settling
# figures are left out, so the rows that need them fail as missing.
STARTED = 0.1e-6


def final_window(time):
    end = time[-1]
    start = end - FINAL_WINDOW
    if start <= time[0]:
        raise MeasureError(f"run ends at {end:g} s, too short for a {FINAL_WINDOW:g} s final window")
    return start, end


def check_still(time, current, value, start, label):
    window = current[time >= start]
    if np.ptp(window) > FINAL_DRIFT * abs(value):
        raise MeasureError(f"{label} still moves over the last {FINAL_WINDOW * 1e6:g} us "
                           f"({window.min():g} A to {window.max():g} A)")


def measure(folder):
    raw = read_raw(folder / RAW_NAME)
    time = raw.time
    reference = raw.vector(REFERENCE)
    startup = np.abs(raw.vector(STARTUP))

    start, end = final_window(time)
    final = mean_between(time, reference, start, end)
    if abs(final) < STARTED:
        sys.stderr.write(f"reference current {final:g} A over the last {FINAL_WINDOW * 1e6:g} us, "
                         f"below {STARTED:g} A: the reference did not start\n")
        return {"iref_ua": final * 1e6}
    check_still(time, reference, final, start, "reference current")

    # ngspice writes no point at 0 after uic, so the first sample stands in for
    # the start of the ramp and its time is added back
    settle = time[0] + settle_time(time, reference, final, tol_rel=TOLERANCE)
    injection = mean_between(time, startup, start, end)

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
