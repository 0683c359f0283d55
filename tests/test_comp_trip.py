# ==============================================================================
# test_comp_trip.py : trip point, memory zone and kickback of comp_trip
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from synthetic import figures, run_post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "comp_trip"
US = 1e-6
VDD = 1.2
VREF = 0.6
NAMES = ["time", "v(inp)", "v(inp_src)", "v(inn)", "v(vref_src)", "v(cmpclk)", "v(cmp)", "v(vdda)"]
EDGES = (0.5, 1.5, 2.5)
STOP = 2.9


# ------------------------------------------------------------------------------
# Synthetic trials
# ------------------------------------------------------------------------------
# Each trial holds INP at VREF + level, clocks once for each decision (three
# times in a whole trial) and sets CMP 10 ns after each rising edge. A 40 mV kick follows every edge and has decayed to
# the residual by the next one.

def waveform(points, time):
    corners = np.array(points, dtype=float)
    return np.interp(time, corners[:, 0] * US, corners[:, 1])


def trial(level_mv, decisions, residual_mv=0.1):
    clock = [(0, 0)]
    for rise in EDGES[:len(decisions)]:
        clock += [(rise, 0), (rise + 0.005, VDD), (rise + 0.5, VDD), (rise + 0.505, 0)]
    clock = [point for point in clock if point[0] < STOP]
    clock.append((STOP, clock[-1][1]))

    cmp = [(0, 0)]
    for rise, decision in zip(EDGES, decisions):
        cmp += [(rise + 0.009, cmp[-1][1]), (rise + 0.01, VDD * decision)]
    cmp.append((STOP, cmp[-1][1]))

    residual = residual_mv * 1e-3
    kick = [(0, 0), (0.5, 0), (0.51, -0.04), (1.0, -0.001), (1.01, 0.04), (1.4, residual),
            (1.5, residual), (1.51, -0.04), (2.0, -0.001), (2.01, 0.04), (2.4, residual),
            (2.5, residual), (2.51, -0.04), (STOP, 0)]

    corners = sorted({t for points in (clock, cmp, kick) for t, _ in points})
    time = np.array(corners) * US
    level = VREF + level_mv * 1e-3
    disturbance = waveform(kick, time)
    return [time, level + disturbance, np.full_like(time, level), VREF + 0.02 * disturbance,
            np.full_like(time, VREF), waveform(clock, time), waveform(cmp, time),
            np.full_like(time, VDD)]


def plot_bytes(columns, points=None):
    rows = np.column_stack([np.asarray(column, dtype="<f8") for column in columns])
    header = [
        "Title: synthetic comp_trip",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(NAMES)}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(NAMES)]
    header.append("Binary:")
    return ("\n".join(header) + "\n").encode() + rows.tobytes()


def case(name, trials, points=None):
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    data = b"".join(plot_bytes(trial(*spec)) for spec in trials[:-1])
    data += plot_bytes(trial(*trials[-1]), points)
    (folder / "comp_trip.raw").write_bytes(data)
    return folder


def post(folder):
    return run_post("comp_trip", folder)


# The trip lies between 1.22 mV and 1.28 mV. The first decision of a trial is
# ignored, and the trial at 1.25 mV, whose later decisions differ, brackets
# nothing.
BISECTION = [(-40, (1, 1, 1)), (40, (0, 0, 0)), (0, (1, 1, 1)), (2, (0, 0, 0), 0.3),
             (1.22, (0, 1, 1)), (1.28, (1, 0, 0)), (1.25, (1, 1, 0))]


# ==============================================================================
# Known answers
# ==============================================================================

def test_trip_point_and_kickback():
    values = figures(post(case("bisection", BISECTION)))
    assert values["offset_mv"] == pytest.approx(1.25, abs=1e-6)
    assert values["zone_mv"] == pytest.approx(0.06, abs=1e-6)
    # The largest residual at a sampling instant, not the 40 mV peak
    assert values["kickback_mv"] == pytest.approx(0.3, abs=1e-6)


def test_trip_below_vref():
    trials = [(-40, (1, 1, 1)), (40, (0, 0, 0)), (-2.05, (1, 1, 1)), (-1.95, (0, 0, 0))]
    values = figures(post(case("negative", trials)))
    assert values["offset_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert values["zone_mv"] == pytest.approx(0.1, abs=1e-6)


# Mixed zone
# Two trials alternate between 1.25 mV and 1.26 mV, and the clear trials close
# in from 1.24 mV and 1.27 mV. A clear high inside the zone, above a clear low,
# belongs to the zone as well.
ZONE = [(-40, (1, 1, 1)), (40, (0, 0, 0)), (0, (1, 1, 1)), (2, (0, 0, 0)), (1.25, (0, 1, 0)),
        (1.27, (0, 0, 0)), (1.24, (0, 1, 1)), (1.26, (1, 0, 1)), (1.255, (0, 0, 0)),
        (1.258, (1, 1, 1))]


def test_mixed_zone():
    values = figures(post(case("zone", ZONE)))
    assert values["offset_mv"] == pytest.approx(1.255, abs=1e-6)
    assert values["zone_mv"] == pytest.approx(0.03, abs=1e-6)


def test_trial_order_does_not_matter():
    forward = figures(post(case("zone_forward", ZONE)))
    backward = figures(post(case("zone_backward", ZONE[::-1])))
    assert backward == pytest.approx(forward, abs=1e-9)


# ==============================================================================
# Failures
# ==============================================================================

def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_reversed_polarity():
    trials = [(-40, (0, 0, 0)), (40, (1, 1, 1)), (0, (1, 1, 1)), (0.05, (0, 0, 0))]
    assert_fails(post(case("reversed", trials)), "polarity is reversed")


def test_bracket_too_wide():
    trials = [(-40, (1, 1, 1)), (40, (0, 0, 0)), (1.0, (1, 1, 1)), (1.2, (0, 0, 0))]
    assert_fails(post(case("coarse", trials)), "wider than 0.1 mV")


def test_zone_not_bracketed():
    # The old bisection left no clear trial close above the zone
    trials = [(-40, (1, 1, 1)), (40, (0, 0, 0)), (-1.25, (0, 0, 0)), (-1.875, (1, 1, 1)),
              (-1.5625, (0, 1, 0)), (-1.6016, (1, 1, 1)), (-1.582, (0, 1, 1))]
    assert_fails(post(case("unbracketed", trials)), "mV from the mixed zone")


def test_trip_outside_the_window():
    trials = [(-40, (0, 0, 0)), (40, (0, 0, 0))]
    assert_fails(post(case("outside", trials)), "not clearly high at the lowest INP")


def test_mixed_at_the_window_edge():
    trials = [(-40, (1, 1, 0)), (40, (0, 0, 0)), (0, (0, 0, 0))]
    assert_fails(post(case("mixed_edge", trials)), "not clearly high at the lowest INP")


def test_missing_clock_edge():
    trials = BISECTION[:-1] + [(1.25, (1, 1))]
    assert_fails(post(case("short_trial", trials)), "CMPCLK rises 2 times")


def test_missing_raw_file():
    folder = CASES / "missing"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "comp_trip.raw").unlink(missing_ok=True)
    assert_fails(post(folder), "raw file not found")


def test_truncated_raw_file():
    points = len(trial(*BISECTION[-1])[0]) + 5
    assert_fails(post(case("truncated", BISECTION, points=points)), "truncated")
