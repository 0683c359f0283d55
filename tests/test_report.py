# ==============================================================================
# test_report.py : figure printing and failure handling
# ==============================================================================

import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from measure import report
from measure.signals import MeasureError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(autouse=True)
def empty_queue():
    report._queue.clear()
    yield
    report._queue.clear()


def run_script(body):
    script = "from measure import report\n" + textwrap.dedent(body)
    return subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True,
                          text=True, timeout=30)


def run_inline(main, capsys):
    with pytest.raises(SystemExit) as stop:
        report.run(main)
    captured = capsys.readouterr()
    return stop.value.code, captured.out, captured.err


# ==============================================================================
# Printing
# ==============================================================================

def test_good_main_prints_figures_in_order(capsys):
    def main():
        report.figure("settle_us", 4.605170186)
        report.figure("idd_na", 123456789.0)
        report.figure("offset_mv", -0.5)
        report.figure("checks", 12)

    code, out, err = run_inline(main, capsys)
    assert code == 0
    assert out == "settle_us = 4.60517\nidd_na = 1.23457e+08\noffset_mv = -0.5\nchecks = 12\n"
    assert err == ""


def test_good_main_in_a_subprocess():
    result = run_script("""
        report.run(lambda: report.figure("error_pct", 0.0123456789))
    """)
    assert result.returncode == 0
    assert result.stdout == "error_pct = 0.0123457\n"


# ==============================================================================
# Failures
# ==============================================================================

def test_raising_main_prints_no_figure_and_exits_1():
    result = run_script("""
        from measure.signals import MeasureError

        def main():
            report.figure("settle_us", 1.0)
            raise MeasureError("no rising crossing of 0.6")

        report.run(main)
    """)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines()[0] == "ERROR: no rising crossing of 0.6"


def test_unexpected_exception_names_its_type(capsys):
    def main():
        report.figure("settle_us", 1.0)
        return {}["v(out)"]

    code, out, err = run_inline(main, capsys)
    assert code == 1
    assert out == ""
    assert err.startswith("ERROR: KeyError: 'v(out)'\n")


def test_exit_from_main_is_a_failure(capsys):
    def main():
        report.figure("settle_us", 1.0)
        sys.exit(0)

    code, out, err = run_inline(main, capsys)
    assert (code, out) == (1, "")
    assert err.startswith("ERROR: ")


@pytest.mark.parametrize("name", ["Settle_us", "2x", "settle-us", "", "settle us", None])
def test_figure_name_must_be_a_lowercase_identifier(name):
    with pytest.raises(MeasureError, match="lowercase identifier"):
        report.figure(name, 1.0)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf"), "1.0x", None, True])
def test_figure_value_must_be_a_finite_number(value):
    with pytest.raises(MeasureError):
        report.figure("settle_us", value)


def test_figure_given_twice():
    report.figure("settle_us", 1.0)
    with pytest.raises(MeasureError, match="twice"):
        report.figure("settle_us", 2.0)


# ==============================================================================
# Run folder
# ==============================================================================

def test_run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert report.run_dir() == tmp_path

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(MeasureError, match="does not exist"):
        report.run_dir()

    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(MeasureError, match="SIGNOFF_DIR is not set"):
        report.run_dir()
