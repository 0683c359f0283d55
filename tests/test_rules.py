# ==============================================================================
# test_rules.py : known answers of the layout rule script
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
TOP = "case"

# Layer numbers of the kit, typed out so that the script's own reading of the
# layer properties is checked as well
LAYERS = {
    "activ":       (1, 0),
    "cont":        (6, 0),
    "nsd":         (7, 0),
    "nsd_block":   (7, 21),
    "psd":         (14, 0),
    "nwell":       (31, 0),
    "pwell_block": (46, 21),
    "ind":         (27, 0),
    "metal1":      (8, 0),
    "metal2":      (10, 0),
    "metal3":      (30, 0),
    "metal4":      (50, 0),
    "metal5":      (67, 0),
    "topmetal2":   (134, 0),
}

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


# ------------------------------------------------------------------------------
# Drawing and running
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module", autouse=True)
def klayout_python():
    if not Path(PYTHON).is_file():
        pytest.fail(f"PYTHON_EXE {PYTHON} does not exist, so the rule script cannot run")
    result = subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        pytest.fail(f"{PYTHON} cannot import klayout.db\n{result.stderr}")


def draw(folder, shapes, top=TOP):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(top)
    for layer, (x0, y0, x1, y1) in shapes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    path = folder / f"{top}.gds"
    library.write_gds(path)
    return path


def run(path, top=TOP, environment=None):
    return run_layouts([(path, top)], environment)


def run_layouts(pairs, environment=None):
    command = [PYTHON, str(SCRIPT)] + [str(item) for pair in pairs for item in pair]
    return subprocess.run(command, capture_output=True, text=True, timeout=120,
                          env=environment or os.environ.copy())


def figures_of(result):
    if result.returncode != 0:
        pytest.fail(f"rules.py exited {result.returncode}\n{result.stdout}\n{result.stderr}")
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return figures, result.stdout


def measure(folder, shapes):
    return figures_of(run(draw(folder, shapes)))


def pmos_only():
    return [("nwell", (0, 0, 10, 10)),
            ("activ", (2, 2, 4, 3)), ("psd", (1.8, 1.8, 4.2, 3.2)),
            ("cont", (2.2, 2.4, 2.36, 2.56)),
            ("activ", (6, 6, 7, 7)), ("nsd", (5.9, 5.9, 7.1, 7.1)),
            ("cont", (6.42, 6.42, 6.58, 6.58))]


def nmos(x0, y0, x1, y1):
    return [("activ", (x0, y0, x1, y1)), ("nsd", (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]


def tie(x0, y0, contact=True):
    shapes = [("activ", (x0, y0, x0 + 1, y0 + 1)), ("psd", (x0 - 0.1, y0 - 0.1, x0 + 1.1, y0 + 1.1))]
    if contact:
        shapes.append(("cont", (x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58)))
    return shapes


# ==============================================================================
# LU.b
# ==============================================================================
# The N+ area spans x = 0 to 2 and the tie's near edge is at x = REACH, so
# the far end of the N+ area is exactly REACH from the tie while its near end
# is 2 um closer. At 21 um a check of the nearest distance alone would pass.

@pytest.mark.parametrize("reach, violations", [(19, 0), (21, 1)])
def test_tie_distance(tmp_path, reach, violations):
    figures, _ = measure(tmp_path, nmos(0, 0, 2, 1) + tie(reach, 0))
    assert figures["lub_shapes"] == 1
    assert figures["lub_ties"] == 1
    assert figures["lub_violations"] == violations


def test_no_tie(tmp_path):
    """An NMOS with its tie ring deleted fails."""
    figures, _ = measure(tmp_path, nmos(0, 0, 2, 1))
    assert figures["lub_shapes"] == 1
    assert figures["lub_ties"] == 0
    assert figures["lub_violations"] == 1


def test_tie_without_contact(tmp_path):
    """A pSD Activ with no contact is no tie, so the N+ area 19 um away fails."""
    figures, _ = measure(tmp_path, nmos(0, 0, 2, 1) + tie(19, 0, contact=False))
    assert figures["lub_ties"] == 0
    assert figures["lub_violations"] == 1


def test_tie_inside_nwell(tmp_path):
    """A contacted pSD Activ inside an N-well is a PMOS diffusion, not a tie."""
    shapes = nmos(0, 0, 2, 1) + tie(6, 0) + [("nwell", (5, -1, 8, 2))]
    figures, _ = measure(tmp_path, shapes)
    assert figures["lub_ties"] == 0
    assert figures["lub_violations"] == 1


def test_bare_activ_is_nplus(tmp_path):
    """Activ without pSD is N+ as the kit derives it, here 30 um from the tie."""
    shapes = [("activ", (0, 0, 2, 1))] + tie(30, 0)
    figures, _ = measure(tmp_path, shapes)
    assert figures["lub_shapes"] == 1
    assert figures["lub_violations"] == 1


def test_nplus_inside_nwell_only(tmp_path):
    """A PMOS and an N-well tap, 50 um from anything, give LU.b nothing to measure."""
    figures, text = measure(tmp_path, pmos_only())
    assert figures["lub_shapes"] == 0
    assert "lub_violations" not in figures
    assert "lub: nothing measured" in text
    assert figures["metal_space_shapes"] == 0
    assert "metal_space_violations" not in figures
    assert "metal_space: nothing measured" in text


# ==============================================================================
# Wide-metal spacing
# ==============================================================================
# The wide line is 0.5 um by 5 um on the lower layers. Its neighbour is
# 0.2 um wide, so only the wide line can set the space.

def pair(layer, gap, wide=0.5, narrow=0.2, length=5.0, run=None):
    run = length if run is None else run
    return [(layer, (0, 0, wide, length)), (layer, (wide + gap, 0, wide + gap + narrow, run))]


@pytest.mark.parametrize("gap, violations", [(0.21, 1), (0.23, 0)])
def test_metal1_space(tmp_path, gap, violations):
    figures, _ = measure(tmp_path, pair("metal1", gap))
    assert figures["metal1_space_shapes"] == 1
    assert figures["metal1_space_violations"] == violations
    assert figures["metal_space_violations"] == violations


@pytest.mark.parametrize("layer", ["metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("gap, violations", [(0.23, 1), (0.25, 0)])
def test_upper_metal_space(tmp_path, layer, gap, violations):
    figures, _ = measure(tmp_path, pair(layer, gap))
    assert figures[f"{layer}_space_shapes"] == 1
    assert figures[f"{layer}_space_violations"] == violations
    assert figures["metal_space_shapes"] == 1
    assert figures["metal_space_violations"] == violations


@pytest.mark.parametrize("layer, gap", [("metal1", 0.2), ("metal2", 0.22)])
@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.1, 1)])
def test_parallel_run(tmp_path, layer, gap, run, violations):
    figures, _ = measure(tmp_path, pair(layer, gap, run=run))
    assert figures[f"{layer}_space_violations"] == violations


@pytest.mark.parametrize("layer, width, gap, violations", [
    ("metal1", 0.29, 0.21, 0),
    ("metal1", 0.31, 0.21, 1),
    ("metal2", 0.38, 0.23, 0),
    ("metal2", 0.40, 0.23, 1),
])
def test_line_width_limit(tmp_path, layer, width, gap, violations):
    """Two lines of WIDTH at the tight gap, and a lone wide line far away."""
    shapes = [(layer, (0, 0, width, 5)), (layer, (width + gap, 0, 2 * width + gap, 5)),
              (layer, (20, 0, 20.5, 5))]
    figures, _ = measure(tmp_path, shapes)
    assert figures[f"{layer}_space_shapes"] == 1 + 2 * violations
    assert figures[f"{layer}_space_violations"] == violations


@pytest.mark.parametrize("layer", ["metal1", "metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("gap, violations", [(0.59, 1), (0.61, 0)])
def test_plate_space(tmp_path, layer, gap, violations):
    """10.5 um lines over a 12 um run."""
    figures, _ = measure(tmp_path, pair(layer, gap, wide=10.5, narrow=10.5, length=12))
    assert figures[f"{layer}_space_shapes"] == 2
    assert figures[f"{layer}_space_violations"] == violations


@pytest.mark.parametrize("wide, narrow, length, violations", [
    (10.5, 0.2,  12.0, 1),
    (10.5, 10.5, 9.5,  0),
    (9.5,  9.5,  12.0, 0),
])
def test_plate_limits(tmp_path, wide, narrow, length, violations):
    """Metal1 at 0.59 um: one plate is enough, and a run or width of 9.5 um is not."""
    figures, _ = measure(tmp_path, pair("metal1", 0.59, wide=wide, narrow=narrow, length=length))
    assert figures["metal1_space_violations"] == violations


@pytest.mark.parametrize("gap, run, violations", [(4.9, 51, 1), (5.1, 51, 0), (4.9, 49, 0)])
def test_topmetal2_space(tmp_path, gap, run, violations):
    """A 6 um line 51 um long beside a 2 um line."""
    figures, _ = measure(tmp_path, pair("topmetal2", gap, wide=6, narrow=2, length=51, run=run))
    assert figures["topmetal2_space_shapes"] == 1
    assert figures["topmetal2_space_violations"] == violations


def test_topmetal2_narrow(tmp_path):
    """Two 5 um lines at 4.9 um are not wide, and a lone 6 um line keeps the rule measured."""
    shapes = pair("topmetal2", 4.9, wide=5, narrow=5, length=51) + [("topmetal2", (40, 0, 46, 51))]
    figures, _ = measure(tmp_path, shapes)
    assert figures["topmetal2_space_shapes"] == 1
    assert figures["topmetal2_space_violations"] == 0


def test_topmetal2_inductor(tmp_path):
    """The kit does not check TopMetal2 spacing inside IND, so 4.9 um there passes."""
    shapes = pair("topmetal2", 4.9, wide=6, narrow=6, length=51) + [("ind", (-5, -5, 25, 60))]
    figures, _ = measure(tmp_path, shapes)
    assert figures["topmetal2_space_shapes"] == 0
    assert "topmetal2_space_violations" not in figures


# ==============================================================================
# Several layouts
# ==============================================================================
# The array holds a PMOS, a tap and a Metal1 gap of 0.21 um, the logic an
# NMOS 21 um from its tie. Each total counts only the layouts that have
# something to measure for its rule.

def test_two_layouts(tmp_path):
    array = draw(tmp_path, pmos_only() + pair("metal1", 0.21), top="array")
    logic = draw(tmp_path, nmos(0, 0, 2, 1) + tie(21, 0), top="logic")
    figures, text = figures_of(run_layouts([(array, "array"), (logic, "logic")]))

    assert figures["array_lub_shapes"] == 0
    assert "array_lub_violations" not in figures
    assert "array lub: nothing measured" in text
    assert figures["logic_lub_shapes"] == 1
    assert figures["logic_lub_violations"] == 1
    assert figures["lub_shapes"] == 1
    assert figures["lub_violations"] == 1
    assert "lub: array has no N+ area" in text

    assert figures["array_metal1_space_violations"] == 1
    assert figures["logic_metal_space_shapes"] == 0
    assert "logic_metal_space_violations" not in figures
    assert figures["metal_space_shapes"] == 1
    assert figures["metal_space_violations"] == 1
    assert "metal_space: logic has no line" in text


def test_two_layouts_without_nplus(tmp_path):
    first = draw(tmp_path, pmos_only(), top="first")
    second = draw(tmp_path, pmos_only(), top="second")
    figures, text = figures_of(run_layouts([(first, "first"), (second, "second")]))
    assert figures["lub_shapes"] == 0
    assert "lub_violations" not in figures
    assert "metal_space_violations" not in figures
    assert "no N+ area outside an N-well in any layout" in text


def test_layout_without_top(tmp_path):
    first = draw(tmp_path, pmos_only(), top="first")
    result = subprocess.run([PYTHON, str(SCRIPT), str(first), "first", str(first)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_repeated_top(tmp_path):
    first = draw(tmp_path, pmos_only(), top="first")
    result = run_layouts([(first, "first"), (first, "first")])
    assert result.returncode != 0
    assert "given twice" in result.stderr


def test_second_layout_missing(tmp_path):
    first = draw(tmp_path, pmos_only(), top="first")
    result = run_layouts([(first, "first"), (tmp_path / "absent.gds", "absent")])
    assert result.returncode != 0
    assert "does not exist" in result.stderr
    assert "_violations" not in result.stdout


# ==============================================================================
# Inputs that must fail
# ==============================================================================

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 16)
    result = run(path)
    assert result.returncode != 0
    assert "cannot be read" in result.stderr
    assert "_violations" not in result.stdout


def test_truncated_file(tmp_path):
    path = draw(tmp_path, pair("metal1", 0.21))
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    result = run(path)
    assert result.returncode != 0
    assert "cannot be read" in result.stderr


def test_missing_top_cell(tmp_path):
    path = draw(tmp_path, pair("metal1", 0.21))
    result = run(path, top="other")
    assert result.returncode != 0
    assert "has no cell other" in result.stderr


def test_missing_kit(tmp_path):
    path = draw(tmp_path, pair("metal1", 0.21))
    environment = os.environ.copy()
    environment["PDK_ROOT"] = str(tmp_path / "nokit")
    result = run(path, environment=environment)
    assert result.returncode != 0
    assert "layer properties are missing" in result.stderr
