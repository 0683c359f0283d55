# ==============================================================================
# test_copy_ratio.py : copy ratio post script on synthetic raw files
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.copy_ratio import SINKS, SOURCES, check_trimmed, settled, worst_ratio
from measure.raw import Plot, read_raw
from measure.signals import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Both cases set I0 = 12 uA, so 48 kohm needs code 66.67 and 72 kohm 44.44.
# The half-LSB sink takes 0.1 uA from ICAL and one code adds 0.2 uA.
LOW = {"needed_48k": 66.67, "needed_72k": 44.44, "sink_pct": -0.6, "source_pct": 0.4, "code_48k": 67,
       "code_72k": 44, "half_lsb_step": 0.5, "range_48k": 0, "range_72k": 0}
HIGH = {"needed_48k": 66.67, "needed_72k": 44.44, "sink_pct": 0.7, "source_pct": -0.3, "code_48k": 67,
        "code_72k": 44, "half_lsb_step": 0.5, "range_48k": 0, "range_72k": 0}


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "benches.copy_ratio"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines())
    return {name: float(value) for name, value in pairs}


def place(case, folder, edit=None):
    target = folder / "copy_ratio.raw"
    shutil.copy(CASES / f"{case}.raw.txt", target)
    if edit:
        target.write_bytes(edit(target.read_bytes()))
    return folder


def states(case):
    plots = read_raw(CASES / f"{case}.raw.txt").plots
    return plots[1], plots[2]


# ==============================================================================
# Known answers
# ==============================================================================

@pytest.mark.parametrize("case, expected", [("copy_ratio_low", LOW), ("copy_ratio_high", HIGH)])
def test_case_gives_known_figures(tmp_path, case, expected):
    result = run_post(place(case, tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-6), name


# ==============================================================================
# Worst case
# ==============================================================================
# low: worst sink -0.6% at 72 kohm (ISNK2), worst source +0.4% at 48 kohm.
# high: worst sink +0.7% at 48 kohm (ISNK1), worst source -0.3% at 72 kohm.

@pytest.mark.parametrize("case, sink, source", [("copy_ratio_low", -0.6, 0.4), ("copy_ratio_high", 0.7, -0.3)])
def test_worst_ratio_does_not_depend_on_order(case, sink, source):
    plot_48k, plot_72k = states(case)
    forward = {"48 kohm": plot_48k, "72 kohm": plot_72k}
    backward = {"72 kohm": plot_72k, "48 kohm": plot_48k}
    for ordered in (forward, backward):
        assert worst_ratio(ordered, SINKS) == pytest.approx(sink, abs=1e-6)
        assert worst_ratio(ordered, tuple(reversed(SINKS))) == pytest.approx(sink, abs=1e-6)
        assert worst_ratio(ordered, SOURCES) == pytest.approx(source, abs=1e-6)
        assert worst_ratio(ordered, tuple(reversed(SOURCES))) == pytest.approx(source, abs=1e-6)


# ==============================================================================
# Checks
# ==============================================================================

def trace_plot(values, name="i(vcal)"):
    time = np.array([0.0, 20e-6, 30e-6, 40e-6])
    return Plot("trace", "Transient Analysis", ["real"], ["time", name], ["time", "current"],
                [time, np.asarray(values, dtype=float)])


def test_settled_value_and_moving_trace():
    assert settled(trace_plot([0.0, 8e-6, 8e-6, 8e-6]), "i(vcal)") == pytest.approx(8e-6)
    # 0.1% over the last 10 us is ten times the tolerance
    with pytest.raises(MeasureError, match="not settled"):
        settled(trace_plot([0.0, 8e-6, 8e-6, 8.008e-6]), "i(vcal)")


def test_code_that_misses_the_target_is_refused():
    _, plot_72k = states("copy_ratio_low")
    assert check_trimmed(plot_72k, 2, 12e-6, 72e3) == 44
    # 13.2 uA at code 64 asks for code 40.4
    with pytest.raises(MeasureError, match="ran code 44"):
        check_trimmed(plot_72k, 2, 13.2e-6, 72e3)
    with pytest.raises(MeasureError, match="outside the DAC"):
        check_trimmed(plot_72k, 2, 3e-6, 48e3)


# ==============================================================================
# Bad raw files
# ==============================================================================

def cut_inside_last_plot(data):
    return data[:len(data) - 200]


def drop_last_plot(data):
    return data[:data.rindex(b"Title:")]


def test_missing_raw_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "raw file not found" in result.stderr


@pytest.mark.parametrize("edit, message", [(cut_inside_last_plot, "truncated"),
                                           (drop_last_plot, "holds 4 plots")])
def test_short_raw_file(tmp_path, edit, message):
    result = run_post(place("copy_ratio_low", tmp_path, edit))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
