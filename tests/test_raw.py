# ==============================================================================
# test_raw.py : ngspice raw reader against a simulated RC
# ==============================================================================

import math
import re

import numpy as np
import pytest

from measure.raw import RawError, read_raw
from measure.signals import MeasureError

TAU = 1e-6
CORNER = 1 / (2 * math.pi * TAU)
FORMATS = ["binary", "ascii"]


def write_binary(path, names, rows, points=None):
    rows = np.asarray(rows, dtype="<f8")
    header = [
        "Title: writer test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + rows.tobytes())
    return path


def edited(source, target, edit):
    target.write_bytes(edit(source.read_bytes()))
    return target


def point_count(data, change):
    def replace(match):
        return b"No. Points: %d" % (int(match.group(1)) + change)
    return re.sub(rb"No\. Points: *(\d+)", replace, data, count=1)


# ==============================================================================
# Known answers
# ==============================================================================

@pytest.mark.parametrize("kind", FORMATS)
def test_rc_step_reads_known_response(rc_runs, kind):
    raw = read_raw(rc_runs[kind] / "rc_tran.raw")
    assert raw.plotname == "Transient Analysis"
    assert raw.names == ["time", "v(in)", "v(out)"]

    # 1 - 1/e at one tau after the middle of the 1 ns edge; a doubled tau gives 0.39
    time = raw.time
    output = raw.vector("v(out)")
    expected = 1 - math.exp(-(TAU - 0.5e-9) / TAU)
    assert np.interp(TAU, time, output) == pytest.approx(expected, rel=1e-3)
    assert raw.vector("v(in)")[-1] == pytest.approx(1.0, abs=1e-9)
    assert time[0] == 0.0 and time[-1] == pytest.approx(8e-6)


def test_binary_and_ascii_hold_the_same_vectors(rc_runs):
    binary = read_raw(rc_runs["binary"] / "rc_tran.raw")
    ascii = read_raw(rc_runs["ascii"] / "rc_tran.raw")
    assert binary.names == ascii.names
    assert len(binary.time) == len(ascii.time) > 100
    for name in binary.names:
        assert np.allclose(binary.vector(name), ascii.vector(name), rtol=1e-13, atol=1e-20)


@pytest.mark.parametrize("kind", FORMATS)
def test_last_of_two_plots_is_complex_ac(rc_runs, kind):
    raw = read_raw(rc_runs[kind] / "rc_both.raw")
    assert [plot.plotname for plot in raw.plots] == ["Transient Analysis", "AC Analysis"]
    assert raw.plotname == "AC Analysis"
    assert raw.names == ["frequency", "v(out)"]
    assert raw.plots[0].names == ["time", "v(in)", "v(out)"]

    # 0.707 at -45 degrees at the corner, then 0.447 and 0.316
    frequency = raw.time
    response = raw.vector("v(out)")
    assert not np.iscomplexobj(frequency)
    assert frequency == pytest.approx([CORNER, 2 * CORNER, 3 * CORNER], rel=1e-6)
    assert np.abs(response) == pytest.approx([1 / math.sqrt(2), 1 / math.sqrt(5), 1 / math.sqrt(10)], rel=1e-5)
    assert np.degrees(np.angle(response[0])) == pytest.approx(-45.0, abs=1e-3)


def test_names_match_without_case(rc_runs):
    raw = read_raw(rc_runs["binary"] / "rc_tran.raw")
    assert np.array_equal(raw.vector("V(OUT)"), raw.vector("v(out)"))
    assert np.array_equal(raw.vector("TIME"), raw.time)


def test_writer_file_reads_back(tmp_path):
    rows = [[0.0, 1.0], [1e-6, 2.0], [2e-6, -3.0]]
    raw = read_raw(write_binary(tmp_path / "ok.raw", ["time", "v(a)"], rows))
    assert list(raw.vector("v(a)")) == [1.0, 2.0, -3.0]
    assert list(raw.time) == [0.0, 1e-6, 2e-6]


# ==============================================================================
# Bad files
# ==============================================================================

def test_missing_vector_lists_available_names(rc_runs):
    raw = read_raw(rc_runs["binary"] / "rc_tran.raw")
    with pytest.raises(RawError, match=r"v\(nowhere\).*v\(in\), v\(out\)"):
        raw.vector("v(nowhere)")


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="not found"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(tmp_path / "empty.raw")


@pytest.mark.parametrize("kind", FORMATS)
def test_file_cut_in_the_middle(rc_runs, tmp_path, kind):
    cut = edited(rc_runs[kind] / "rc_tran.raw", tmp_path / "cut.raw", lambda data: data[:len(data) // 2])
    with pytest.raises(RawError, match="truncated"):
        read_raw(cut)


def test_binary_file_cut_by_one_byte(rc_runs, tmp_path):
    cut = edited(rc_runs["binary"] / "rc_tran.raw", tmp_path / "cut.raw", lambda data: data[:-1])
    with pytest.raises(RawError, match="partial point of 23 bytes"):
        read_raw(cut)


def test_ascii_file_cut_inside_the_last_value(rc_runs, tmp_path):
    # The last two bytes are the newlines after the final value, so the third
    # byte from the end is the last digit of its exponent
    cut = edited(rc_runs["ascii"] / "rc_tran.raw", tmp_path / "cut.raw", lambda data: data[:-3])
    with pytest.raises(RawError, match="ends inside a value"):
        read_raw(cut)


@pytest.mark.parametrize("kind", FORMATS)
@pytest.mark.parametrize("change, message", [(+1, "truncated"), (-1, "more than|after plot")])
def test_wrong_point_count(rc_runs, tmp_path, kind, change, message):
    wrong = edited(rc_runs[kind] / "rc_tran.raw", tmp_path / "wrong.raw",
                   lambda data: point_count(data, change))
    with pytest.raises(RawError, match=message):
        read_raw(wrong)


@pytest.mark.parametrize("kind", FORMATS)
def test_garbled_header(rc_runs, tmp_path, kind):
    garbled = edited(rc_runs[kind] / "rc_tran.raw", tmp_path / "garbled.raw",
                     lambda data: data.replace(b"No. Variables: 3", b"No. Variables: three", 1))
    with pytest.raises(RawError, match="not an integer"):
        read_raw(garbled)


def test_non_finite_value(tmp_path):
    rows = [[0.0, 1.0], [1e-6, float("nan")], [2e-6, 0.5]]
    path = write_binary(tmp_path / "nan.raw", ["time", "v(a)"], rows)
    with pytest.raises(RawError, match=r"non-finite value in 'v\(a\)' at point 1"):
        read_raw(path)


def test_raw_error_is_a_measure_error(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw")
