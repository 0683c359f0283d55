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

REFERENCE = "i(@n.xdut.xm2.nsg13_lv_nmos[ids])"
STARTUP = "i(@n.xdut.xms3.nsg13_lv_nmos[ids])"
IREF = 3e-6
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


def test_truncated_raw_file():
    columns = trace(lambda x: 1.0 - np.exp(-x))
    folder = case("truncated", columns, points=len(columns["time"]) + 10)
    assert_fails(post(folder), "truncated")


def test_missing_probe():
    columns = trace(lambda x: 1.0 - np.exp(-x))
    del columns[STARTUP]
    assert_fails(post(case("no_probe", columns)), "no vector")
