# ==============================================================================
# test_noise.py : noise post script on synthetic raw files
# ==============================================================================

import math

import numpy as np
import pytest

from benches.noise import integrated
from synthetic import figures, raw_bytes, run_post

# Code 64 gives 12 uA, so 60 kohm trims at code 53, where the sink carries
# 9.95 uA. The sink's density is 5 pA/sqrt(Hz) white with a 1/f corner at
# 1 kHz, and RS adds 2 pA/sqrt(Hz) white.
MASTER = 12e-6
OUTPUT = 9.95e-6
WHITE = 5e-12
CORNER = 1e3
RESISTOR = 2e-12
LOW, HIGH = 1.0, 100e3

TOTAL = WHITE * math.sqrt(HIGH - LOW + CORNER * math.log(HIGH / LOW))
EXPECTED = {
    "density_1khz_pa": 5 * math.sqrt(2),
    "density_100khz_pa": 5 * math.sqrt(1.01),
    "total_na": TOTAL * 1e9,
    "total_ppm": TOTAL / OUTPUT * 1e6,
    "rs_share_pct": 100 * RESISTOR ** 2 * (HIGH - LOW) / TOTAL ** 2,
    "code": 53,
    "output_ua": 9.95,
}


# ==============================================================================
# Synthetic runs
# ==============================================================================

def operating_point(code, current, supply=1.2):
    columns = {"v(vdda)": [supply], "i(vsnk0)": [-current], "v(halfen)": [0.0], "v(range)": [0.0]}
    for bit in range(7):
        columns[f"v(code_n{bit})"] = [0.0 if code >> bit & 1 else supply]
    return raw_bytes(columns, "noise", plotname="Operating Point")


def noise_spectrum(points=101, resistor=RESISTOR, kind="voltage-density"):
    frequency = np.logspace(0, 5, points)
    columns = {"frequency": frequency,
               "onoise_spectrum": WHITE * np.sqrt(1 + CORNER / frequency),
               "rs_noise": np.full(points, resistor)}
    return raw_bytes(columns, "noise", plotname="Noise Spectral Density Curves", kind=kind)


def place(folder, trimmed_code=53, **spectrum):
    data = operating_point(64, MASTER) + operating_point(trimmed_code, OUTPUT) + noise_spectrum(**spectrum)
    (folder / "noise.raw").write_bytes(data)
    return folder


def failure(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# ==============================================================================
# Known answers
# ==============================================================================

def test_case_gives_known_figures(tmp_path):
    found = figures(run_post("noise", place(tmp_path)))
    assert list(found) == list(EXPECTED)
    for name, value in EXPECTED.items():
        assert found[name] == pytest.approx(value, rel=2e-3), name


def test_power_law_bands_are_exact():
    frequency = np.logspace(0, 5, 11)
    assert integrated(frequency, np.full(11, 3e-12)) == pytest.approx(3e-12 * math.sqrt(HIGH - LOW), rel=1e-12)
    assert integrated(frequency, 4e-12 / np.sqrt(frequency)) == pytest.approx(4e-12 * math.sqrt(math.log(HIGH)),
                                                                            rel=1e-12)


# ==============================================================================
# Refused runs
# ==============================================================================

def test_silent_resistor_is_refused(tmp_path):
    failure(run_post("noise", place(tmp_path, resistor=0.0)), "makes no noise")


def test_wrong_code_is_refused(tmp_path):
    failure(run_post("noise", place(tmp_path, trimmed_code=60)), "ran code 60")


def test_squared_spectrum_is_refused(tmp_path):
    failure(run_post("noise", place(tmp_path, kind="sqr-voltage-density")), "not as a density")


def test_missing_raw_file(tmp_path):
    failure(run_post("noise", tmp_path), "raw file not found")


@pytest.mark.parametrize("cut, message", [(300, "truncated"), (None, "holds 2 plots")])
def test_short_raw_file(tmp_path, cut, message):
    path = place(tmp_path) / "noise.raw"
    data = path.read_bytes()
    path.write_bytes(data[:-cut] if cut else data[:data.rindex(b"Title:")])
    failure(run_post("noise", tmp_path), message)
