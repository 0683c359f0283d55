# ==============================================================================
# test_knee.py : knee post script on a synthetic raw file
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.knee import knee_voltage
from measure.raw import Plot
from measure.signals import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "knee.raw.txt"

# Code 64 gives 12 uA, so 60 kohm runs code 53. Below 0.3 V the sink loses
# 8% per volt and leaves its band at 0.175 V. Below 0.25 V of headroom the
# source does the same and leaves at 0.125 V.
EXPECTED = {"sink_knee_v": 0.175, "source_knee_v": 0.125, "sink_margin_v": 0.175, "source_margin_v": 0.225}


def run_post(folder, rbias=None, edit=None):
    data = CASE.read_bytes()
    if edit is not None:
        data = edit(data)
    if data:
        (folder / "knee.raw").write_bytes(data)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_RBIAS", None)
    if rbias is not None:
        environment["SIGNOFF_RBIAS"] = rbias
    return subprocess.run([sys.executable, "-m", "benches.knee"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("rbias", [None, "60000.0"])
def test_case_gives_known_figures(tmp_path, rbias):
    result = run_post(tmp_path, rbias)
    assert result.returncode == 0, result.stderr
    found = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert list(found) == list(EXPECTED)
    for name, value in EXPECTED.items():
        assert found[name] == pytest.approx(value, abs=1e-9), name


def test_code_for_another_rbias_is_refused(tmp_path):
    # 48 kohm needs code 66.67, the case ran 53
    result = run_post(tmp_path, "48000.0")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ran code 53" in result.stderr


# ==============================================================================
# Knee rule
# ==============================================================================

def swept_plot(deviation):
    time = np.concatenate(([0.0, 20e-6, 30e-6], np.linspace(40e-6, 100e-6, 61)))
    voltage = np.clip(0.6 * (1 - (time - 40e-6) / 60e-6), 0.0, 0.6)
    current = -10e-6 * (1 - deviation(voltage))
    return Plot("sweep", "Transient Analysis", ["real"], ["time", "i(vsnk0)"], ["time", "current"],
                [time, current]), voltage


def test_first_exit_from_the_band_is_the_knee():
    # 2% low between 0.45 V and 0.43 V, within the band again below, out for good under 0.2 V
    def deviation(voltage):
        dip = np.interp(voltage, [0.42, 0.43, 0.45, 0.46], [0.0, 0.02, 0.02, 0.0])
        return dip + np.clip(0.2 - voltage, 0, None)

    plot, voltage = swept_plot(deviation)
    assert knee_voltage(plot, "i(vsnk0)", voltage) == pytest.approx(0.455, abs=1e-9)


def test_sweep_that_stays_in_the_band_is_refused():
    plot, voltage = swept_plot(lambda voltage: 0.005 * (0.6 - voltage))
    with pytest.raises(MeasureError, match="never leaves"):
        knee_voltage(plot, "i(vsnk0)", voltage)


# ==============================================================================
# Bad raw files
# ==============================================================================

def test_missing_raw_file(tmp_path):
    result = run_post(tmp_path, edit=lambda data: b"")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "raw file not found" in result.stderr


@pytest.mark.parametrize("edit, message", [(lambda data: data[:-100], "truncated"),
                                           (lambda data: data[:data.rindex(b"Title:")], "holds 2 plots")])
def test_short_raw_file(tmp_path, edit, message):
    result = run_post(tmp_path, edit=edit)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
