# ==============================================================================
# comp_trip.py : comparator trip point, memory zone and kickback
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
    if not len(levels):
        raise MeasureError("the raw file holds no trial")
    order = np.argsort(levels, kind="stable")
    levels = np.asarray(levels, dtype=float)[order]
    decisions = [decisions[index] for index in order]
    clear = np.array([decision is not None for decision in decisions])
    below = np.array([decision is True for decision in decisions])
    above = clear & ~below
    if not clear.any():
        raise MeasureError("no trial gave a clear decision")
    if above[0] and below[-1]:
        raise MeasureError("CMP is low at the lowest INP and high at the highest, "
                           "so its polarity is reversed")
    if not below[0]:
        raise MeasureError(f"CMP is not clearly high at the lowest INP, {levels[0]:.4f} V")
    if not above[-1]:
        raise MeasureError(f"CMP is not clearly low at the highest INP, {levels[-1]:.4f} V")

    # Clear bracket
    # Every trial up to low reads high and every trial from high on reads low.
    # The trials between them, mixed or out of order, form the zone in which
    # the decision depends on the one before.
    lower = int(np.argmin(below)) - 1
    upper = len(levels) - int(np.argmin(above[::-1]))
    low, high = levels[lower], levels[upper]
    zone = levels[lower + 1:upper]
    if not len(zone) and high - low > RESOLUTION:
        raise MeasureError(f"trip point bracket is {(high - low) * 1e3:.3f} mV, "
                           f"wider than {RESOLUTION * 1e3:g} mV")
    if len(zone) and max(zone[0] - low, high - zone[-1]) > RESOLUTION:
        gap = max(zone[0] - low, high - zone[-1])
        raise MeasureError(f"a clear trial lies {gap * 1e3:.3f} mV from the mixed zone, "
                           f"wider than {RESOLUTION * 1e3:g} mV")

    # The trip point is the middle of the clear bracket rather than of the
    # zone, because the search places both clear edges alike while the mixed
    # trials fall wherever the halvings happened to land.
    return (low + high) / 2, high - low


def measure(folder):
    raw = read_raw(folder / RAW_NAME)
    trials = [trial(plot, index) for index, plot in enumerate(raw.plots)]
    levels = np.array([level for level, _, _, _ in trials])
    references = np.array([reference for _, reference, _, _ in trials])
    decisions = [decision for _, _, decision, _ in trials]
    kickback = max(residual for _, _, _, residual in trials)

    trip, zone = trip_point(levels, decisions)
    return {
        "offset_mv": (trip - references.mean()) * 1e3,
        "zone_mv": zone * 1e3,
        "kickback_mv": kickback * 1e3,
    }


def main():
    for name, value in measure(report.run_dir()).items():
        report.figure(name, value)


if __name__ == "__main__":
    report.run(main)
