# ==============================================================================
# test_ref_loop.py : loop gain post script on synthetic AC sweeps
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from synthetic import figures, run_post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ref_loop"
NAMES = ["frequency", "v(vbn)", "v(vbn2)", "i(vinj)"]
KINDS = ["frequency", "voltage", "voltage", "current"]

# Second-order positive loop, 0.4 at DC with Q = 2 at 1 MHz
DC_GAIN = 0.4
QUALITY = 2.0
NATURAL = 1e6
PEAK_GAIN = DC_GAIN * QUALITY / math.sqrt(1 - 1 / (4 * QUALITY ** 2))
PEAK_HZ = NATURAL * math.sqrt(1 - 1 / (2 * QUALITY ** 2))

# Both sides of the break load it, the return side through 50 kohm and 2 pF
# and the gate side through 1 pF
RETURN_G = 20e-6
RETURN_C = 2e-12
GATE_C = 1e-12


def loop(frequency):
    s = 1j * frequency / NATURAL
    return DC_GAIN / (s ** 2 + s / QUALITY + 1)


def sweeps(frequency):
    # Return side: current into it is Ya va + G vb, gate side Yb vb, so the loop
    # gain of the joined node is -G / (Ya + Yb)
    omega = 2 * math.pi * frequency
    admittance_return = RETURN_G + 1j * omega * RETURN_C
    admittance_gate = 1j * omega * GATE_C
    transfer = -loop(frequency) * (admittance_return + admittance_gate)
    total = admittance_return + transfer + admittance_gate

    # Voltage injection of 1 V from VBN to the gate
    returned = -(transfer + admittance_gate) / total
    gate = admittance_return / total
    voltage = [returned, gate, admittance_return * returned + transfer * gate]

    # Current injection of 1 A into the gate, both sides at one voltage
    node = 1 / total
    current = [node, node, (admittance_return + transfer) * node]
    return voltage, current


def plot_bytes(frequency, vectors, points=None):
    columns = [frequency.astype(complex)] + [np.asarray(vector, dtype=complex) for vector in vectors]
    values = np.empty((len(frequency), 2 * len(columns)), dtype="<f8")
    for index, column in enumerate(columns):
        values[:, 2 * index] = column.real
        values[:, 2 * index + 1] = column.imag
    header = [
        "Title: synthetic loop",
        "Plotname: AC Analysis",
        "Flags: complex",
        f"No. Variables: {len(columns)}",
        f"No. Points: {len(frequency) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(NAMES, KINDS))]
    header.append("Binary:")
    return ("\n".join(header) + "\n").encode() + values.tobytes()


def case(name, frequency, plots=2, points=None):
    voltage, current = sweeps(frequency)
    data = plot_bytes(frequency, voltage)
    if plots == 2:
        data += plot_bytes(frequency, current, points)
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ref_loop.raw").write_bytes(data)
    return folder


def post(folder):
    return run_post("ref_loop", folder)


def sweep(points_per_decade):
    return np.logspace(0, 10, 10 * points_per_decade + 1)


# ==============================================================================
# Known loops
# ==============================================================================

def test_resonant_peak():
    values = figures(post(case("peak", sweep(200))))
    assert values["gain_max"] == pytest.approx(PEAK_GAIN, rel=1e-3)
    assert values["peak_hz"] == pytest.approx(PEAK_HZ, rel=0.01)
    assert values["dc_gain"] == pytest.approx(DC_GAIN, rel=1e-6)


def test_loading_is_removed():
    # The plain voltage ratio misses the gate capacitance near the peak, so it
    # reads a different peak from the loop's own
    frequency = sweep(200)
    voltage, _ = sweeps(frequency)
    plain = np.max(np.abs(voltage[0] / voltage[1]))
    assert plain != pytest.approx(PEAK_GAIN, rel=0.05)
    assert figures(post(case("loaded", frequency)))["gain_max"] == pytest.approx(PEAK_GAIN, rel=1e-3)


def test_coarse_sweep_reads_the_sampled_peak():
    frequency = sweep(20)
    expected = np.max(np.abs(loop(frequency)))
    assert figures(post(case("coarse", frequency)))["gain_max"] == pytest.approx(expected, rel=1e-5)


# ==============================================================================
# Failures
# ==============================================================================

def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_one_sweep_only():
    assert_fails(post(case("one_sweep", sweep(20), plots=1)), "current injection")


def test_single_point_sweep():
    assert_fails(post(case("one_point", np.array([1e3]))), "too few")


def test_missing_raw_file():
    folder = CASES / "missing"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ref_loop.raw").unlink(missing_ok=True)
    assert_fails(post(folder), "raw file not found")


def test_truncated_raw_file():
    frequency = sweep(20)
    assert_fails(post(case("truncated", frequency, points=len(frequency) + 5)), "truncated")
