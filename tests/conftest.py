# ==============================================================================
# conftest.py : shared fixtures for the measurement tests
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def simulate(deck, folder, *options):
    folder.mkdir(parents=True, exist_ok=True)
    command = ["ngspice", "-b", "-n", *options, str(deck)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        pytest.fail(f"{' '.join(command)} exited {result.returncode}\n{result.stdout}\n{result.stderr}")
    return folder


# RC deck in both formats
@pytest.fixture(scope="session")
def rc_runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("rc_step")
    deck = CASES / "rc_step.cir"
    return {
        "binary": simulate(deck, base / "binary"),
        "ascii":  simulate(deck, base / "ascii", "-D", "filetype=ascii"),
    }
