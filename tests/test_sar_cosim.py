# ==============================================================================
# test_sar_cosim.py : SAR logic co-simulated in ngspice
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sar_cosim_smoke.sp"
LIBRARY = ROOT / "build" / "cosim" / "sar_cosim.so"
DATA_NAME = "sar_cosim_smoke.txt"

VDDD = 1.2
THRESHOLD = VDDD / 2
PERIOD = 1e-6
EDGE_TOLERANCE = 50e-9

RESET_CODE = 54
RANGE_CODE = 40
SEARCH_START_CODE = 64

# Rising clk edges counted from the release of rst_n
EDGE_CAL_START = 3
EDGE_RANGE = 11
EDGE_FIRST_BIT = 13
EDGE_VERIFY = 20
EDGE_READY = 21
PULSE_EDGES = [EDGE_RANGE] + list(range(EDGE_FIRST_BIT, EDGE_READY + 1))

LOAD_FAILURE = re.compile(r"failed to load simulation binary|cannot open shared library", re.IGNORECASE)


# ==============================================================================
# Running the deck
# ==============================================================================

@pytest.fixture(scope="module")
def library():
    build = subprocess.run(["make", "-C", str(ROOT), "cosim"], capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout + build.stderr
    assert LIBRARY.is_file()
    return LIBRARY


def write_deck(folder, library_path, cmp_low, cmp_high):
    text = DECK.read_text()
    text = text.replace("$ROOT/build/cosim/sar_cosim.so", str(library_path))
    for name, value in (("cmp_low", cmp_low), ("cmp_high", cmp_high)):
        text, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value}", text, flags=re.MULTILINE)
        assert count == 1, name
    deck = folder / DECK.name
    deck.write_text(text)
    return deck


def run_deck(folder, library_path, cmp_low, cmp_high):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must point at the kits"
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    deck = write_deck(folder, library_path, cmp_low, cmp_high)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)


def read_data(path):
    with open(path) as handle:
        names = handle.readline().split()
    columns = np.loadtxt(path, skiprows=1, ndmin=2)
    assert columns.shape[1] == len(names)
    return {name.lower(): columns[:, index] for index, name in enumerate(names)}


# ==============================================================================
# Waveform helpers
# ==============================================================================

def level(data, node):
    high = data[f"v({node})"] > THRESHOLD
    return ~high if node.endswith("_b") else high


def edges(time, logic, rising=True):
    step = np.diff(logic.astype(int))
    index = np.flatnonzero(step == (1 if rising else -1)) + 1
    return time[index]


def code_of(data):
    return sum(level(data, f"code{bit}_b").astype(int) << bit for bit in range(7))


def sample(time, values, instant):
    return values[np.searchsorted(time, instant)]


# ==============================================================================
# Search with fixed comparator patterns
# ==============================================================================
# The cmp source is inverted on its way to the logic. Level 0 gives cmp = 1
# (pin below VREF, full gain and every bit kept). The 2 us square wave gives
# cmp = 1 at the range decision and decisions 1, 0, 1, 0, 1, 0, 1 from bit 6
# down, and its inverse gives half gain and the opposite bits.

CASES = [
    pytest.param(0.0, 0.0, 0, 127, id="cmp_always_1"),
    pytest.param(VDDD, VDDD, 1, 0, id="cmp_always_0"),
    pytest.param(0.0, VDDD, 0, 0b1010101, id="cmp_alternating"),
    pytest.param(VDDD, 0.0, 1, 0b0101010, id="cmp_alternating_inverse"),
]


@pytest.mark.parametrize("cmp_low, cmp_high, expected_range, expected_code", CASES)
def test_search(tmp_path, library, cmp_low, cmp_high, expected_range, expected_code):
    result = run_deck(tmp_path, library, cmp_low, cmp_high)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not LOAD_FAILURE.search(output), output

    data = read_data(tmp_path / DATA_NAME)
    time = data["time"]
    assert time[-1] > 26.9e-6

    # Clock edges after reset release
    release = edges(time, level(data, "rst_n"))
    assert len(release) == 1
    clock = edges(time, level(data, "clk"))
    clock = clock[clock > release[0]]

    def clock_edge(number):
        return clock[number - 1]

    # Ready
    ready = level(data, "ready_b")
    ready_rise = edges(time, ready)
    assert len(ready_rise) == 1
    assert len(edges(time, ready, rising=False)) == 0
    assert 0 < ready_rise[0] - clock_edge(EDGE_READY) < EDGE_TOLERANCE

    # Calibration enable
    cal_en = level(data, "cal_en_b")
    cal_rise = edges(time, cal_en)
    cal_fall = edges(time, cal_en, rising=False)
    assert len(cal_rise) == 1 and len(cal_fall) == 1
    assert 0 < cal_rise[0] - clock_edge(EDGE_CAL_START) < EDGE_TOLERANCE
    assert abs(cal_fall[0] - ready_rise[0]) < EDGE_TOLERANCE

    # Half-LSB enable, low only in the verify cycle
    half_en = level(data, "half_en_b")
    half_rise = edges(time, half_en)
    half_fall = edges(time, half_en, rising=False)
    assert len(half_rise) == 1 and len(half_fall) == 1
    assert abs(half_rise[0] - cal_rise[0]) < EDGE_TOLERANCE
    assert 0 < half_fall[0] - clock_edge(EDGE_VERIFY) < EDGE_TOLERANCE
    assert abs(ready_rise[0] - half_fall[0] - PERIOD) < EDGE_TOLERANCE

    # Comparator clock pulses
    cmp_clk = level(data, "cmp_clk_b")
    pulse_rise = edges(time, cmp_clk)
    pulse_fall = edges(time, cmp_clk, rising=False)
    assert len(pulse_rise) == len(PULSE_EDGES)
    assert len(pulse_fall) == len(PULSE_EDGES)
    expected_rise = np.array([clock_edge(number) for number in PULSE_EDGES])
    assert np.all(np.abs(pulse_rise - expected_rise) < EDGE_TOLERANCE)
    assert np.all(pulse_fall - pulse_rise > 0.4 * PERIOD)

    # Codes in reset, during settling and after ready
    code = code_of(data)
    assert sample(time, code, release[0] - 0.1e-6) == RESET_CODE
    settle_middle = 0.5 * (clock_edge(EDGE_CAL_START) + clock_edge(EDGE_RANGE))
    assert sample(time, code, settle_middle) == RANGE_CODE
    assert sample(time, code, clock_edge(EDGE_RANGE + 1)) == SEARCH_START_CODE
    held = code[time > ready_rise[0] + EDGE_TOLERANCE]
    assert np.all(held == expected_code), np.unique(held)

    # Range low up to its decision, then held through sleep
    range_bit = level(data, "range_b")
    before = (time > release[0]) & (time < clock_edge(EDGE_RANGE))
    assert not np.any(range_bit[before])
    chosen = range_bit[time > clock_edge(EDGE_RANGE + 1) + EDGE_TOLERANCE]
    assert np.all(chosen == bool(expected_range))

    # Power down follows sleep and ready
    sleep = level(data, "sleep")
    pd = level(data, "pd_b")
    sleep_rise = edges(time, sleep)
    assert len(sleep_rise) == 2
    assert sleep_rise[0] < cal_fall[0] < sleep_rise[1]
    transitions = np.concatenate([edges(time, sleep), edges(time, sleep, rising=False), ready_rise])
    settled = np.min(np.abs(time[:, None] - transitions[None, :]), axis=1) > EDGE_TOLERANCE
    assert np.array_equal(pd[settled], (sleep & ready)[settled])
    assert len(edges(time, pd)) == 1 and len(edges(time, pd, rising=False)) == 1


# ==============================================================================
# Missing library
# ==============================================================================
# ngspice reports a library that d_cosim cannot load and then simulates on
# with the logic silent, so the message must be looked for.

def test_missing_library_is_reported(tmp_path, library):
    missing = tmp_path / "missing" / "sar_cosim.so"
    result = run_deck(tmp_path, missing, 0.0, VDDD)
    output = result.stdout + result.stderr
    assert result.returncode != 0 or LOAD_FAILURE.search(output), output
