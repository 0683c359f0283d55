# ==============================================================================
# test_fullchip.py : whole-circuit post scripts on synthetic traces
# ==============================================================================

import math

import numpy as np
import pytest

from synthetic import figures, run_post, write_raw

VDD = 1.2
VDDD = 1.2
RBIAS = 60e3
TARGET = 0.6 / RBIAS
CODE = 54
OUTPUTS = ["vsnk0", "vsnk1", "vsnk2", "vsnk3", "vsrc0", "vsrc1"]


# ==============================================================================
# Synthetic runs
# ==============================================================================

def write_run(folder, raw_name, columns, points=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"synthetic\n.param vdd={VDD}\n.param vddd={VDDD}\n.param rbias={RBIAS}\n")
    write_raw(folder / raw_name, columns, "synthetic whole circuit", points)
    return folder


def step(time, at, low=0.0, high=VDDD):
    return np.where(time >= at, high, low)


def pulse(time, start, end, level=VDDD):
    return np.where((time >= start) & (time < end), level, 0.0)


def code_columns(time, code, at=0.0):
    return {f"v(l_code{bit})": step(time, at, high=VDDD if code >> bit & 1 else 0.0) for bit in range(7)}


def post(bench, folder):
    return run_post(bench, folder, SIGNOFF_VDD=str(VDD))


# ==============================================================================
# powerup
# ==============================================================================
# Calibration enable from 20 us to 36 us, the half-LSB sink off from 35 us, so
# the verify cycle is 35 us to 36 us, and ready at 36 us.

CAL_START = 20e-6
VERIFY = 35e-6
READY = 36e-6
LOOP_ERROR = 0.3


def powerup_columns(errors):
    time = np.linspace(1e-10, 70e-6, 14001)
    step_volts = 0.6 / CODE
    columns = {"time": time}
    columns["v(rbias)"] = np.full_like(time, 0.6 + LOOP_ERROR * step_volts)
    columns["v(vref)"] = np.full_like(time, 0.6)
    columns["v(l_calen)"] = pulse(time, CAL_START, READY)
    columns["v(l_halfen)"] = pulse(time, CAL_START, VERIFY)
    columns["v(l_ready)"] = step(time, READY)
    columns["v(l_range)"] = np.zeros_like(time)
    columns.update(code_columns(time, CODE))
    for name, error in zip(OUTPUTS, errors):
        columns[f"i({name})"] = np.full_like(time, -TARGET * (1 + error / 100))
    columns["i(vdda)"] = np.full_like(time, -47e-6)
    return columns


@pytest.mark.parametrize("errors, worst", [
    ([1.0, 0.5, -0.2, 0.3, 0.1, -2.5], 2.5),
    ([-2.5, 0.1, 0.3, -0.2, 0.5, 1.0], 2.5),
])
def test_powerup_known_answer(tmp_path, errors, worst):
    folder = write_run(tmp_path / "run", "powerup.raw", powerup_columns(errors))
    values = figures(post("powerup", folder))
    assert values["code"] == CODE
    assert values["range"] == 0
    # One step is the pin voltage over the code
    pin = 0.6 + LOOP_ERROR * 0.6 / CODE
    assert values["loop_error_lsb"] == pytest.approx(LOOP_ERROR * 0.6 / pin, rel=1e-4)
    assert values["error_pct"] == pytest.approx(worst, abs=1e-3)
    assert values["error_signed_pct"] == pytest.approx(-worst, abs=1e-3)
    assert values["cal_time_us"] == pytest.approx((READY - 10e-6 * 1.08 / VDD) * 1e6, abs=0.02)
    assert values["idd_ua"] == pytest.approx(47.0, rel=1e-6)


# Before READY the outputs carry a pulse of a given height over their final
# value; the figure is the largest of them, in percent of the final value.

@pytest.mark.parametrize("peaks, worst", [
    ([0.0, 0.5, 2.0, 0.1, 1.2, 0.0], 2.0),
    ([0.0, 1.2, 0.1, 2.0, 0.5, 0.0], 2.0),
])
def test_powerup_early_peak_known_answer(tmp_path, peaks, worst):
    columns = powerup_columns([0.0] * 6)
    time = columns["time"]
    for name, peak in zip(OUTPUTS, peaks):
        early = np.where(time < READY, 0.0, 1.0) + pulse(time, 25e-6, 26e-6, peak)
        columns[f"i({name})"] = -TARGET * early
    values = figures(post("powerup", write_run(tmp_path / "run", "powerup.raw", columns)))
    assert values["early_peak_pct"] == pytest.approx(100 * worst, rel=1e-4)


def test_powerup_peak_after_ready_is_not_early(tmp_path):
    columns = powerup_columns([0.0] * 6)
    time = columns["time"]
    held = np.where(time < READY + 0.1e-6, 0.0, 1.0)
    for name in OUTPUTS:
        columns[f"i({name})"] = -TARGET * held
    columns["i(vsnk0)"] = -TARGET * (held + pulse(time, READY + 1e-6, READY + 2e-6, 3.0))
    values = figures(post("powerup", write_run(tmp_path / "run", "powerup.raw", columns)))
    assert values["early_peak_pct"] == pytest.approx(0.0, abs=1e-6)


# RANGE is set on the first cycle after the settle cycles at code 40 and read
# at the end of the verify cycle.

def test_powerup_reads_the_range(tmp_path):
    columns = powerup_columns([0.0] * 6)
    columns["v(l_range)"] = step(columns["time"], CAL_START + 9e-6)
    values = figures(post("powerup", write_run(tmp_path / "run", "powerup.raw", columns)))
    assert values["range"] == 1
    assert values["code"] == CODE


def test_powerup_without_verify_cycle_fails(tmp_path):
    columns = powerup_columns([0.0] * 6)
    columns["v(l_halfen)"] = pulse(columns["time"], CAL_START, READY)
    result = post("powerup", write_run(tmp_path / "run", "powerup.raw", columns))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "verify" in result.stderr


# ==============================================================================
# wake
# ==============================================================================
# Every output recovers as 1 - 0.5 exp(-t / tau) from the wake, so it is within
# 2% of its final value tau ln 25 after the wake.

SLEEP = 55e-6
WAKE = 85e-6
TAU = 1e-6


def wake_columns(taus):
    time = np.linspace(1e-10, 105e-6, 21001)
    columns = {"time": time}
    columns["v(sleep_src)"] = pulse(time, SLEEP, WAKE)
    columns["v(l_ready)"] = step(time, READY)
    columns["v(l_pd)"] = pulse(time, SLEEP, WAKE)
    columns.update(code_columns(time, CODE))
    for name, tau in zip(OUTPUTS, taus):
        recovery = np.where(time >= WAKE, 1 - 0.5 * np.exp(-(time - WAKE) / tau), 0.0)
        asleep = (time >= SLEEP) & (time < WAKE)
        current = np.where(asleep, 0.0, np.where(time >= WAKE, recovery, 1.0)) * TARGET
        columns[f"i({name})"] = -current
    return columns


@pytest.mark.parametrize("taus", [
    [TAU, TAU / 2, TAU / 3, TAU / 4, TAU / 5, TAU / 6],
    [TAU / 6, TAU / 5, TAU / 4, TAU / 3, TAU / 2, TAU],
])
def test_wake_settling_known_answer(tmp_path, taus):
    values = figures(post("wake", write_run(tmp_path / "run", "wake.raw", wake_columns(taus))))
    assert values["settle_us"] == pytest.approx(TAU * math.log(25) * 1e6, rel=0.01)
    assert values["code"] == CODE


# An output that peaks at 1.25 times its final value, once recovered from
# the wake, gives an overshoot of 25%, whichever output it is.

@pytest.mark.parametrize("index", [0, 5])
def test_wake_overshoot_known_answer(tmp_path, index):
    columns = wake_columns([TAU] * 6)
    time = columns["time"]
    name = OUTPUTS[index]
    columns[f"i({name})"] = columns[f"i({name})"] - TARGET * pulse(time, WAKE + 12e-6, WAKE + 12.2e-6, 0.25)
    values = figures(post("wake", write_run(tmp_path / "run", "wake.raw", columns)))
    assert values["overshoot_pct"] == pytest.approx(25.0, abs=0.05)


def test_wake_without_overshoot(tmp_path):
    values = figures(post("wake", write_run(tmp_path / "run", "wake.raw", wake_columns([TAU] * 6))))
    assert values["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


# ==============================================================================
# sleep and supply
# ==============================================================================

def test_sleep_known_answer(tmp_path):
    time = np.linspace(1e-10, 85e-6, 8501)
    columns = {"time": time, "v(vddd)": np.full_like(time, VDDD)}
    columns["i(vdda)"] = np.where(time > 60e-6, -120e-9, -50e-6)
    columns["v(l_ready)"] = step(time, READY)
    columns["v(l_pd)"] = step(time, SLEEP)
    values = figures(post("sleep", write_run(tmp_path / "run", "sleep.raw", columns)))
    assert values["idd_na"] == pytest.approx(120.0, rel=1e-6)


@pytest.mark.parametrize("slopes, worst", [
    ([2.0, 1.0, -3.0, 0.5, 0.0, 1.5], -3.0),
    ([1.5, 0.0, 0.5, -3.0, 1.0, 2.0], -3.0),
])
def test_supply_known_answer(tmp_path, slopes, worst):
    time = np.linspace(1e-10, 79e-6, 7901)
    vdda = np.where(time < 67e-6, 1.08, 1.32)
    columns = {"time": time, "v(vdda)": vdda, "v(vddd)": vdda}
    columns["v(l_ready)"] = step(time, READY)
    columns["v(l_rstn)"] = np.full_like(time, VDDD)
    columns.update(code_columns(time, CODE))
    for name, slope in zip(OUTPUTS, slopes):
        # Currents whose change over their mean is slope %/V times 0.24 V
        half = slope / 100 * 0.24 / 2
        columns[f"i({name})"] = -TARGET * np.where(time < 67e-6, 1 - half, 1 + half)
    values = figures(post("supply", write_run(tmp_path / "run", "supply.raw", columns)))
    assert values["sens_pct_per_v"] == pytest.approx(abs(worst), rel=1e-4)
    assert values["sens_signed_pct_per_v"] == pytest.approx(worst, rel=1e-4)


# ==============================================================================
# Missing and truncated raw files
# ==============================================================================

BENCHES = {
    "powerup": lambda: powerup_columns([0.0] * 6),
    "wake": lambda: wake_columns([TAU] * 6),
}


@pytest.mark.parametrize("bench", ["powerup", "wake", "sleep", "supply"])
def test_missing_raw_fails(tmp_path, bench):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(f"synthetic\n.param vddd={VDDD}\n.param rbias={RBIAS}\n")
    result = post(bench, folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ERROR" in result.stderr


@pytest.mark.parametrize("bench", ["powerup", "wake"])
def test_truncated_raw_fails(tmp_path, bench):
    columns = BENCHES[bench]()
    folder = write_run(tmp_path / "run", f"{bench}.raw", columns)
    raw = folder / f"{bench}.raw"
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) * 2 // 3])
    result = post(bench, folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ERROR" in result.stderr
