# ==============================================================================
# test_por_cycle.py : reset lengths of the por_cycle post script
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from synthetic import figures, run_post, write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "por_cycle"
US = 1e-6
VDD = 1.2

# ------------------------------------------------------------------------------
# Synthetic run
# ------------------------------------------------------------------------------
# VDDA ramps to 1.2 V in 10 us from 0 and from 66 us, so it passes 0.5 V at
# 4.1667 us and 70.1667 us. RSTN crosses VDDA/2 at 12.005 us and 79.005 us, and
# IPOR passes half its peak at 6.5 us and 73 us. RSTN dips once at 30 us.

SUPPLY = [(0, 0), (10, VDD), (55, VDD), (56, 0), (66, 0), (76, VDD), (100, VDD)]
RELEASE = [(0, 0), (12.0, 0), (12.01, VDD), (30.0, VDD), (30.01, 0), (30.02, VDD),
           (55, VDD), (56, 0), (79.0, 0), (79.01, VDD), (100, VDD)]
CURRENT = [(0, 0), (6, 0), (7, 0.3e-6), (12.01, 0.3e-6), (12.02, 0), (72, 0), (74, 0.3e-6),
           (79.01, 0.3e-6), (79.02, 0), (100, 0)]

FIRST_RAMP = 10 * 0.5 / VDD
SECOND_RAMP = 66 + 10 * 0.5 / VDD


def waveform(points, time):
    corners = np.array(points, dtype=float)
    return np.interp(time, corners[:, 0] * US, corners[:, 1])


def columns(reset=RELEASE):
    corners = sorted({t for points in (SUPPLY, reset, CURRENT) for t, _ in points})
    time = np.array(corners) * US
    time[0] = 1e-10
    return {
        "time": time,
        "v(vdda)": waveform(SUPPLY, time),
        "v(rstn)": waveform(reset, time),
        "i(vipor)": waveform(CURRENT, time),
    }


def case(name, data, points=None):
    folder = CASES / name
    write_raw(folder / "por_cycle.raw", data, "synthetic por_cycle", points)
    return folder


def post(folder):
    return run_post("por_cycle", folder)


# ==============================================================================
# Known answers
# ==============================================================================

def test_reset_lengths_and_delays():
    values = figures(post(case("release", columns())))
    assert values["first_reset_us"] == pytest.approx(12.005 - FIRST_RAMP, abs=1e-3)
    assert values["reset_us"] == pytest.approx(79.005 - SECOND_RAMP, abs=1e-3)
    assert values["first_delay_us"] == pytest.approx(12.005 - 6.5, abs=1e-3)
    assert values["delay_us"] == pytest.approx(79.005 - 73.0, abs=1e-3)
    assert values["false_resets"] == 1


def test_reset_that_never_asserts_reads_zero():
    # RSTN follows VDDA through the second ramp, as the plain circuit did
    follows = RELEASE[:7] + [(56, 0), (66, 0), (76, VDD), (100, VDD)]
    values = figures(post(case("never_asserted", columns(follows))))
    assert values["reset_us"] == 0
    assert values["first_reset_us"] == pytest.approx(12.005 - FIRST_RAMP, abs=1e-3)
    assert "delay_us" not in values


# ==============================================================================
# Failures
# ==============================================================================

def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_reset_that_never_releases():
    stuck = RELEASE[:8] + [(100, 0)]
    assert_fails(post(case("stuck", columns(stuck))), "never rises")


def test_missing_raw_file():
    folder = CASES / "missing"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "por_cycle.raw").unlink(missing_ok=True)
    assert_fails(post(folder), "raw file not found")


def test_truncated_raw_file():
    data = columns()
    assert_fails(post(case("truncated", data, points=len(data["time"]) + 5)), "truncated")
