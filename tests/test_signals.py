# ==============================================================================
# test_signals.py : signal measures against known answers
# ==============================================================================

import math

import numpy as np
import pytest

from measure.signals import (MeasureError, crossings, first_crossing, mean_between,
                             settle_time, value_at, worst)

TAU = 1e-6
FREQUENCY = 1e6


def step(tau, stop, delay=0.0, points=4001):
    t = np.linspace(0.0, stop, points)
    y = np.where(t < delay, 0.0, 1.0 - np.exp(-(t - delay) / tau))
    return t, y


def sine(periods=3, points=3001):
    t = np.linspace(0.0, periods / FREQUENCY, points)
    return t, np.sin(2 * math.pi * FREQUENCY * t)


# ==============================================================================
# Settling
# ==============================================================================

def test_first_order_step_settles_in_tau_ln_100():
    t, y = step(TAU, 10 * TAU)
    assert settle_time(t, y, 1.0, tol_rel=0.01) == pytest.approx(TAU * math.log(100), rel=0.01)


def test_doubled_tau_doubles_the_settle_time():
    single = settle_time(*step(TAU, 10 * TAU), 1.0, tol_rel=0.01)
    double = settle_time(*step(2 * TAU, 20 * TAU), 1.0, tol_rel=0.01)
    assert double == pytest.approx(2 * TAU * math.log(100), rel=0.01)
    assert double / single == pytest.approx(2.0, rel=0.01)


def test_settle_counts_from_start():
    t, y = step(TAU, 12 * TAU, delay=2 * TAU)
    assert settle_time(t, y, 1.0, tol_rel=0.01, start=2 * TAU) == pytest.approx(TAU * math.log(100), rel=0.01)
    assert settle_time(t, y, 1.0, tol_rel=0.01) == pytest.approx(2 * TAU + TAU * math.log(100), rel=0.01)


def test_settle_from_above_with_absolute_band():
    # 2 V falling to 1 V, 10 mV band: tau ln(1 V / 10 mV)
    t = np.linspace(0.0, 10 * TAU, 4001)
    y = 1.0 + np.exp(-t / TAU)
    assert settle_time(t, y, 1.0, tol_abs=0.01) == pytest.approx(TAU * math.log(100), rel=0.01)


def test_late_excursion_restarts_settling():
    t, y = step(TAU, 10 * TAU)
    y[(t > 7 * TAU) & (t < 7.5 * TAU)] += 0.05
    assert settle_time(t, y, 1.0, tol_rel=0.01) == pytest.approx(7.5 * TAU, abs=5e-9)


def test_settle_interpolates_at_the_band_edge():
    # Leaves 0.9 for 1.0 between t = 1 and 2, so it meets 0.95 at 1.5
    t = [0.0, 1.0, 2.0, 3.0]
    assert settle_time(t, [0.0, 0.9, 1.0, 1.0], 1.0, tol_abs=0.05) == pytest.approx(1.5)


def test_trace_already_in_band_settles_at_once():
    t = np.linspace(0.0, 1.0, 11)
    assert settle_time(t, np.full(11, 1.001), 1.0, tol_rel=0.01) == 0.0


def test_settle_errors():
    t, y = step(TAU, 2 * TAU)
    with pytest.raises(MeasureError, match="outside"):
        settle_time(t, y, 1.0, tol_rel=0.01)
    with pytest.raises(MeasureError, match="tol_rel or tol_abs"):
        settle_time(t, y, 1.0)
    with pytest.raises(MeasureError, match="non-zero final"):
        settle_time(t, y, 0.0, tol_rel=0.01)
    with pytest.raises(MeasureError, match="outside the data"):
        settle_time(t, y, 1.0, tol_abs=0.5, start=3 * TAU)


# ==============================================================================
# Crossings
# ==============================================================================

def test_sine_crossings_at_known_times():
    # sin crosses 0.5 rising at 1/12 and falling at 5/12 of each period
    t, y = sine()
    period = 1 / FREQUENCY
    rising = crossings(t, y, 0.5, "rise")
    falling = crossings(t, y, 0.5, "fall")
    assert rising == pytest.approx([(k + 1 / 12) * period for k in range(3)], abs=1e-10)
    assert falling == pytest.approx([(k + 5 / 12) * period for k in range(3)], abs=1e-10)
    assert crossings(t, y, 0.5, "either") == pytest.approx(np.sort(np.concatenate((rising, falling))))


def test_swapped_edge_gives_the_other_time():
    t, y = sine()
    period = 1 / FREQUENCY
    assert first_crossing(t, y, 0.5, "rise") == pytest.approx(period / 12, abs=1e-10)
    assert first_crossing(t, y, 0.5, "fall") == pytest.approx(5 * period / 12, abs=1e-10)
    assert first_crossing(t, y, 0.5, "fall") != pytest.approx(period / 12, abs=1e-9)


def test_first_crossing_after():
    t, y = sine()
    period = 1 / FREQUENCY
    assert first_crossing(t, y, 0.5, "rise", after=0.5 * period) == pytest.approx(13 * period / 12, abs=1e-10)
    with pytest.raises(MeasureError, match="no rising crossing of 0.5 after"):
        first_crossing(t, y, 0.5, "rise", after=2.5 * period)
    with pytest.raises(MeasureError, match="no falling crossing of 2"):
        first_crossing(t, y, 2.0, "fall")


def test_touching_the_level_is_no_crossing():
    t = np.arange(5.0)
    assert len(crossings(t, [0.0, 1.0, 2.0, 1.0, 0.0], 2.0, "either")) == 0
    assert list(crossings(t, [0.0, 1.0, 1.0, 2.0, 2.0], 1.0, "rise")) == [1.0]


def test_bad_edge_name():
    t, y = sine()
    with pytest.raises(MeasureError, match="edge"):
        crossings(t, y, 0.5, "rising")


# ==============================================================================
# Values and windows
# ==============================================================================

def test_value_at_interpolates():
    t = [0.0, 1.0, 2.0]
    assert value_at(t, [0.0, 2.0, -2.0], 0.25) == pytest.approx(0.5)
    assert value_at(t, [0.0, 2.0, -2.0], 1.5) == pytest.approx(0.0)
    with pytest.raises(MeasureError, match="outside the data"):
        value_at(t, [0.0, 2.0, -2.0], 2.5)


def test_mean_of_ramp_and_sine():
    t = np.linspace(0.0, 4.0, 9)
    assert mean_between(t, 2 * t, 1.25, 3.0) == pytest.approx(4.25)
    t, y = sine(points=30001)
    assert mean_between(t, y ** 2, 0.0, 1 / FREQUENCY) == pytest.approx(0.5, rel=1e-6)
    assert mean_between(t, y, 0.0, 0.5 / FREQUENCY) == pytest.approx(2 / math.pi, rel=1e-4)


def test_mean_is_weighted_by_time():
    # Three samples crowd the first 2 ms; a plain sample average would be 1.5
    t = [0.0, 0.001, 0.002, 1.0]
    assert mean_between(t, [1.0, 1.0, 1.0, 3.0], 0.0, 1.0) == pytest.approx(1.998)


def test_mean_window_errors():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="empty or reversed"):
        mean_between(t, t, 0.5, 0.5)
    with pytest.raises(MeasureError, match="empty or reversed"):
        mean_between(t, t, 0.6, 0.4)
    with pytest.raises(MeasureError, match="outside the data"):
        mean_between(t, t, 0.5, 1.5)


# ==============================================================================
# Worst case
# ==============================================================================

def test_worst_does_not_depend_on_order():
    assert worst({"code0": 0.2, "code127": 0.5}) == ("code127", 0.5)
    assert worst({"code127": 0.5, "code0": 0.2}) == ("code127", 0.5)


def test_worst_keeps_the_sign_of_the_largest_magnitude():
    assert worst({"tt": 1.0, "slow": -3.0, "fast": 2.0}) == ("slow", -3.0)
    assert worst({"fast": 2.0, "slow": -3.0, "tt": 1.0}) == ("slow", -3.0)


def test_worst_with_another_key():
    values = {"tt": 1.0, "slow": -3.0, "fast": 2.0}
    assert worst(values, key=lambda value: value) == ("fast", 2.0)
    assert worst(dict(reversed(values.items())), key=lambda value: -value) == ("slow", -3.0)


def test_worst_errors():
    with pytest.raises(MeasureError, match="non-empty"):
        worst({})
    with pytest.raises(MeasureError, match="finite"):
        worst({"tt": 1.0, "slow": float("nan")})


# ==============================================================================
# Bad traces
# ==============================================================================

BAD_TRACES = {
    "unequal":   ([0.0, 1.0, 2.0], [0.0, 1.0], "samples"),
    "backwards": ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], "not monotonic"),
    "nan_time":  ([0.0, float("nan"), 2.0], [0.0, 1.0, 2.0], "time holds NaN"),
    "nan_value": ([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0], "signal holds NaN"),
}

MEASURES = {
    "crossings":      lambda t, y: crossings(t, y, 0.5),
    "first_crossing": lambda t, y: first_crossing(t, y, 0.5),
    "settle_time":    lambda t, y: settle_time(t, y, 2.0, tol_abs=0.1),
    "value_at":       lambda t, y: value_at(t, y, 0.5),
    "mean_between":   lambda t, y: mean_between(t, y, 0.0, 0.5),
}


@pytest.mark.parametrize("trace", BAD_TRACES)
@pytest.mark.parametrize("measure", MEASURES)
def test_bad_traces_are_rejected(trace, measure):
    t, y, message = BAD_TRACES[trace]
    with pytest.raises(MeasureError, match=message):
        MEASURES[measure](t, y)
