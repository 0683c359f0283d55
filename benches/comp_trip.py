# ==============================================================================
# comp_trip.py : comparator trip point and kickback on INP
# ==============================================================================

import numpy as np

from measure import read_raw, report
from measure.signals import MeasureError, crossings

RAW_NAME = "comp_trip.raw"
EDGES_PER_TRIAL = 3
# The first cycle of a trial starts from the operating point, with no residue
# of an earlier kickback, and its decision is left out
SETTLING_EDGES = 1
# CMP is read this long after each rising edge of CMPCLK, with the SR latch
# holding the decision
READ_DELAY = 0.4e-6
# INP is sampled this long before each rising edge, to see what is left of the
# previous cycle's kickback
SAMPLE_LEAD = 5e-9
RESOLUTION = 0.1e-3


# ==============================================================================
# One trial
# ==============================================================================

def trial(plot, index):
    time = plot.time
    supply = plot.vector("v(vdda)")
    half = supply[0] / 2
    edges = crossings(time, plot.vector("v(cmpclk)"), half, "rise")
    if len(edges) != EDGES_PER_TRIAL:
        raise MeasureError(f"trial {index}: CMPCLK rises {len(edges)} times, "
                           f"expected {EDGES_PER_TRIAL}")

    cmp = plot.vector("v(cmp)")
    reads = np.minimum(edges[SETTLING_EDGES:] + READ_DELAY, time[-1])
    decisions = np.interp(reads, time, cmp) > half
    # A trial whose decisions differ lies within the simulator's noise of the
    # trip point and brackets nothing
    decision = bool(decisions[0]) if decisions.min() == decisions.max() else None

    # The pin's DC level is the source behind its impedance
    level = float(np.mean(plot.vector("v(inp_src)")))
    reference = float(np.mean(plot.vector("v(vref_src)")))

    kick = plot.vector("v(inp)") - plot.vector("v(inp_src)")
    residual = np.abs(np.interp(edges[1:] - SAMPLE_LEAD, time, kick))
    return level, reference, decision, float(residual.max())


# ==============================================================================
# Trip point
# ==============================================================================

def trip_point(levels, decisions):
    clear = np.array([decision is not None for decision in decisions])
    below = np.array([bool(decision) for decision in decisions])
    if not clear.any():
        raise MeasureError("no trial gave a clear decision")
    order = np.argsort(levels[clear])
    sorted_levels = levels[clear][order]
    sorted_below = below[clear][order]
    if not sorted_below[0] and sorted_below[-1]:
        raise MeasureError("CMP is low at the lowest INP and high at the highest, "
                           "so its polarity is reversed")
    if not sorted_below[0]:
        raise MeasureError(f"CMP is low already at the lowest INP, {sorted_levels[0]:.4f} V")
    if sorted_below[-1]:
        raise MeasureError(f"CMP is still high at the highest INP, {sorted_levels[-1]:.4f} V")

    # CMP must read high for every INP below the trip point and low above it
    flips = np.flatnonzero(sorted_below[:-1] != sorted_below[1:])
    if len(flips) != 1:
        raise MeasureError(f"CMP changes {len(flips)} times along INP, "
                           f"the trip point is not unique")
    lower = sorted_levels[flips[0]]
    upper = sorted_levels[flips[0] + 1]
    unclear = levels[~clear]
    if ((unclear < lower) | (unclear > upper)).any():
        raise MeasureError("a trial with mixed decisions lies outside the trip bracket")
    if upper - lower > RESOLUTION:
        raise MeasureError(f"trip point bracket is {(upper - lower) * 1e3:.3f} mV, "
                           f"wider than {RESOLUTION * 1e3:g} mV")
    return (lower + upper) / 2


def measure(folder):
    raw = read_raw(folder / RAW_NAME)
    trials = [trial(plot, index) for index, plot in enumerate(raw.plots)]
    levels = np.array([level for level, _, _, _ in trials])
    references = np.array([reference for _, reference, _, _ in trials])
    decisions = [decision for _, _, decision, _ in trials]
    kickback = max(residual for _, _, _, residual in trials)

    trip = trip_point(levels, decisions)
    return {
        "offset_mv": (trip - references.mean()) * 1e3,
        "kickback_mv": kickback * 1e3,
    }


def main():
    for name, value in measure(report.run_dir()).items():
        report.figure(name, value)


if __name__ == "__main__":
    report.run(main)
