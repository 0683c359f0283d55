# ==============================================================================
# test_untrimmed.py : untrimmed post script on a synthetic raw file
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches.untrimmed import drift, drift_after_trim, trimmed_code

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "untrimmed.raw.txt"

# D0 gives 10.5 uA against 10 uA at the corner, and 8, 10 and 14 uA at -20 C,
# 27 C and 85 C. Code 64 gives 12 uA, so 60 kohm trims at code 53, which gives
# 9.5, 10 and 11.6 uA at the three temperatures.
EXPECTED = {"error_pct": 5.0, "drift_pct": 60.0, "trimmed_code": 53, "drift_after_trim_pct_per_k": 0.2,
            "code_48k": 66.67, "code_60k": 53.33, "code_72k": 44.44, "i0_ua": 12.0, "trimmed_range": 0}


def run_post(folder, edit=None):
    if edit is not None:
        (folder / "untrimmed.raw").write_bytes(edit(CASE.read_bytes()))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "benches.untrimmed"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_case_gives_known_figures(tmp_path):
    shutil.copy(CASE, tmp_path / "untrimmed.raw")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert list(found) == list(EXPECTED)
    for name, value in EXPECTED.items():
        assert found[name] == pytest.approx(value, abs=1e-9), name


def test_drift_keeps_its_sign():
    assert drift(8e-6, 10e-6, 14e-6) == pytest.approx(60.0)
    assert drift(14e-6, 10e-6, 8e-6) == pytest.approx(-60.0)


def test_drift_after_trim_keeps_its_sign():
    assert drift_after_trim(9.5e-6, 11.6e-6) == pytest.approx(0.2)
    assert drift_after_trim(11.6e-6, 9.5e-6) == pytest.approx(-0.2)


def test_trimmed_code_rounds_like_ngspice():
    assert trimmed_code(12e-6) == (53, 0)
    assert trimmed_code(10e-6 * 64 / 53.6) == (54, 0)
    assert trimmed_code(1e-6) == (127, 0)
    assert trimmed_code(30e-6) == (43, 1)


def test_missing_raw_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "raw file not found" in result.stderr


@pytest.mark.parametrize("edit, message", [(lambda data: data[:-100], "truncated"),
                                           (lambda data: data[:data.rindex(b"Title:")], "holds 7 plots")])
def test_short_raw_file(tmp_path, edit, message):
    result = run_post(tmp_path, edit)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
