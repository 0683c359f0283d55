# ==============================================================================
# test_startup.py : start-up post script on synthetic traces
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from synthetic import figures, run_post, write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "startup"

REFERENCE = "i(vrs)"
STARTUP = "i(@n.xctrl.xms3.nsg13_lv_nmos[ids])"
IREF = 3e-6
LEAKAGE = 3e-9
INJECTION = 15e-9
DELAY = 5e-6
TAU = 1e-6
STOP = 40e-6


def trace(shape, points=8001):
    # ngspice writes no point at 0 after uic, so neither does the trace
    time = np.linspace(0.0, STOP, points)
    time[0] = 1e-10
    running = time >= DELAY
    reference = np.zeros_like(time)
    reference[running] = IREF * shape((time[running] - DELAY) / TAU)
    startup = np.where(running, INJECTION, 1e-6)
    return {"time": time, REFERENCE: reference, STARTUP: startup}


def dead_trace(points=8001):
    # Leakage that creeps up with the supply ramp and never starts the loop
    time = np.linspace(0.0, STOP, points)
    time[0] = 1e-10
    reference = LEAKAGE * np.minimum(time / DELAY, 1.0)
    startup = np.full_like(time, 1e-6)
    return {"time": time, REFERENCE: reference, STARTUP: startup}


def case(name, columns, points=None):
    folder = CASES / name
    write_raw(folder / "startup.raw", columns, "synthetic start-up", points, kind="current")
    return folder


def post(folder):
    return run_post("startup", folder)


# ==============================================================================
# Known settling
# ==============================================================================
# A first-order rise enters the 2% band tau ln 50 after it starts, and an
# overshoot of half the final value enters it tau ln 25 after.

def test_rise_from_zero():
    folder = case("rise", trace(lambda x: 1.0 - np.exp(-x)))
    values = figures(post(folder))
    assert values["settle_us"] == pytest.approx((DELAY + TAU * math.log(50)) * 1e6, rel=0.01)
    assert values["iref_ua"] == pytest.approx(IREF * 1e6, rel=1e-4)
    assert values["inject_pct"] == pytest.approx(100 * INJECTION / IREF, rel=1e-4)


def test_overshoot_from_above():
    folder = case("overshoot", trace(lambda x: 1.0 + 0.5 * np.exp(-x)))
    values = figures(post(folder))
    assert values["settle_us"] == pytest.approx((DELAY + TAU * math.log(25)) * 1e6, rel=0.01)


def test_slower_rise_settles_later():
    slow = trace(lambda x: 1.0 - np.exp(-x / 2))
    values = figures(post(case("slow_rise", slow)))
    assert values["settle_us"] == pytest.approx((DELAY + 2 * TAU * math.log(50)) * 1e6, rel=0.01)


# ==============================================================================
# Reference that never starts
# ==============================================================================
# Only the current is printed, so a row with a minimum on it fails, and the
# settling rows fail as missing figures.

def test_dead_reference_prints_only_the_current():
    result = post(case("dead", dead_trace()))
    values = figures(result)
    assert set(values) == {"iref_ua"}
    assert values["iref_ua"] == pytest.approx(LEAKAGE * 1e6, rel=1e-3)
    assert "did not start" in result.stderr


def test_weak_reference_counts_as_started():
    columns = trace(lambda x: 1.0 - np.exp(-x))
    columns[REFERENCE] = columns[REFERENCE] * 0.2e-6 / IREF
    values = figures(post(case("weak", columns)))
    assert values["iref_ua"] == pytest.approx(0.2, rel=1e-4)
    assert "settle_us" in values and "inject_pct" in values


# ==============================================================================
# Failures
# ==============================================================================

def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_still_moving_at_the_end():
    folder = case("no_final", trace(lambda x: 1.0 - np.exp(-x / 20)))
    assert_fails(post(folder), "still moves")


def test_missing_raw_file():
    folder = CASES / "missing"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "startup.raw").unlink(missing_ok=True)
    assert_fails(post(folder), "raw file not found")


@pytest.mark.parametrize("name, columns", [("truncated", trace(lambda x: 1.0 - np.exp(-x))),
                                           ("truncated_dead", dead_trace())])
def test_truncated_raw_file(name, columns):
    folder = case(name, columns, points=len(columns["time"]) + 10)
    assert_fails(post(folder), "truncated")


def test_missing_probe():
    columns = trace(lambda x: 1.0 - np.exp(-x))
    del columns[STARTUP]
    assert_fails(post(case("no_probe", columns)), "no vector")
