# ==============================================================================
# test_delay.py : edge and latch delay measures of the delay table
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))

from delay import edge_delay, resolve_time    # noqa: E402
from measure.signals import MeasureError      # noqa: E402

VDD = 1.2
PS = 1e-12
TIME = np.arange(0, 2001) * 0.5 * PS


def ramp(start, length, rising):
    level = np.clip((TIME - start) / length, 0, 1) * VDD
    return level if rising else VDD - level


# ------------------------------------------------------------------------------
# Synthetic edges
# ------------------------------------------------------------------------------
# The input ramps over 50 ps from 100 ps, so its midpoint is at 125 ps. An
# output ramp of 40 ps centred 30 ps later has a 32 ps transition.

INPUT_UP = ramp(100 * PS, 50 * PS, True)
OUTPUT_DOWN = ramp(135 * PS, 40 * PS, False)


def test_fall_delay():
    delay, slew = edge_delay(TIME, INPUT_UP, OUTPUT_DOWN, VDD, "fall")
    assert delay == pytest.approx(30 * PS, abs=0.01 * PS)
    assert slew == pytest.approx(32 * PS, abs=0.01 * PS)


def test_rise_delay_after_a_first_edge():
    source = INPUT_UP - ramp(600 * PS, 50 * PS, True)
    output = OUTPUT_DOWN + ramp(620 * PS, 80 * PS, True)
    delay, slew = edge_delay(TIME, source, output, VDD, "rise", after=300 * PS)
    assert delay == pytest.approx(35 * PS, abs=0.01 * PS)
    assert slew == pytest.approx(64 * PS, abs=0.01 * PS)


def test_output_ahead_of_the_input_midpoint():
    delay, _ = edge_delay(TIME, INPUT_UP, ramp(100 * PS, 40 * PS, False), VDD, "fall")
    assert delay == pytest.approx(-5 * PS, abs=0.01 * PS)


def test_latch_resolve_time():
    clock = ramp(100 * PS, 20 * PS, True)
    winner = np.full_like(TIME, VDD)
    loser = ramp(200 * PS, 100 * PS, False)
    assert resolve_time(TIME, clock, winner, loser, VDD) == pytest.approx(140 * PS, abs=0.01 * PS)


# ==============================================================================
# Failures
# ==============================================================================

def test_swapped_edge():
    # The output follows the input up and only falls later, as a buffer would
    output = ramp(135 * PS, 40 * PS, True) - ramp(700 * PS, 40 * PS, True)
    with pytest.raises(MeasureError, match="wrong way"):
        edge_delay(TIME, INPUT_UP, output, VDD, "fall")


def test_latch_resolved_the_wrong_way():
    clock = ramp(100 * PS, 20 * PS, True)
    with pytest.raises(MeasureError, match="against its imbalance"):
        resolve_time(TIME, clock, ramp(200 * PS, 100 * PS, False), np.full_like(TIME, VDD), VDD)


def test_missing_input_edge():
    with pytest.raises(MeasureError, match="no rising crossing"):
        edge_delay(TIME, np.zeros_like(TIME), OUTPUT_DOWN, VDD, "fall")


def test_truncated_output():
    # The trace stops past the output's midpoint but short of 10 %
    end = np.searchsorted(TIME, 160 * PS)
    with pytest.raises(MeasureError, match="trace ends"):
        edge_delay(TIME[:end], INPUT_UP[:end], OUTPUT_DOWN[:end], VDD, "fall")


def test_unresolved_latch():
    clock = ramp(100 * PS, 20 * PS, True)
    loser = np.full_like(TIME, VDD - 1e-3)
    with pytest.raises(MeasureError, match="not resolved"):
        resolve_time(TIME, clock, np.full_like(TIME, VDD), loser, VDD)


def test_empty_trace():
    with pytest.raises(MeasureError):
        edge_delay(TIME[:1], INPUT_UP[:1], OUTPUT_DOWN[:1], VDD, "fall")
