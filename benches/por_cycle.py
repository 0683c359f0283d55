# ==============================================================================
# por_cycle.py : reset length after each supply ramp
# ==============================================================================

import numpy as np

from measure import read_raw, report
from measure.signals import MeasureError, crossings, first_crossing

RAW_NAME = "por_cycle.raw"
SUPPLY = "v(vdda)"
RESET = "v(rstn)"
DISCHARGE = "i(vipor)"

# A ramp starts when VDDA rises through 0.5 V, and reset lasts from there until
# RSTN first rises above VDDA/2, so a reset that never asserts reads 0.
RAMP_LEVEL = 0.5
# The hold before the drop runs from the first release until VDDA falls
# through 1.0 V, below every step of the bench.
HOLD_LEVEL = 1.0
# The reference counts as started when IPOR reaches half its peak in the
# reset that follows.
START_FRACTION = 0.5


# ==============================================================================
# Measures
# ==============================================================================

def reset_length(time, margin, start):
    if np.interp(start, time, margin) > 0:
        return start, 0.0
    try:
        release = first_crossing(time, margin, 0.0, "rise", after=start)
    except MeasureError:
        raise MeasureError(f"RSTN never rises after the ramp at {start * 1e6:.3g} us") from None
    return release, release - start


def reference_start(time, current, start, release):
    window = (time >= start) & (time <= release)
    if not window.any() or current[window].max() <= 0:
        raise MeasureError(f"IPOR carries no current between {start * 1e6:.3g} us "
                           f"and {release * 1e6:.3g} us")
    level = START_FRACTION * current[window].max()
    return first_crossing(time, current, level, "rise", after=start)


def measure(folder):
    raw = read_raw(folder / RAW_NAME)
    time = raw.time
    supply = raw.vector(SUPPLY)
    margin = raw.vector(RESET) - supply / 2
    current = raw.vector(DISCHARGE)

    ramps = crossings(time, supply, RAMP_LEVEL, "rise")
    if len(ramps) != 2:
        raise MeasureError(f"VDDA rises through {RAMP_LEVEL:g} V {len(ramps)} times, "
                           f"the bench makes 2 ramps")

    first_release, first_reset = reset_length(time, margin, ramps[0])
    release, reset = reset_length(time, margin, ramps[1])

    hold_end = first_crossing(time, supply, HOLD_LEVEL, "fall", after=first_release)
    falls = crossings(time, margin, 0.0, "fall")
    false_resets = np.count_nonzero((falls > first_release) & (falls < hold_end))

    figures = {
        "first_reset_us": first_reset * 1e6,
        "reset_us": reset * 1e6,
        "false_resets": false_resets,
    }
    if first_reset > 0:
        first_start = reference_start(time, current, ramps[0], first_release)
        figures["first_delay_us"] = (first_release - first_start) * 1e6
    if reset > 0:
        start = reference_start(time, current, ramps[1], release)
        figures["delay_us"] = (release - start) * 1e6
    return figures


def main():
    for name, value in measure(report.run_dir()).items():
        report.figure(name, value)


if __name__ == "__main__":
    report.run(main)
