#!/usr/bin/env python3
# ==============================================================================
# rules.py : latch-up and wide-metal spacing checks
# ==============================================================================
"""Usage: $PYTHON_EXE layout/rules.py [GDS [TOP]]
       $PYTHON_EXE layout/rules.py GDS TOP GDS TOP ...

Prints lub_* and *_space_* figures as name = number. With several layouts,
each layout's figures carry its top cell's name in front, and lub_* and
metal_space_* are totals.
"""

import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_GDS = ROOT / "build" / "gds" / "trim_array.gds"
DEFAULT_TOP = "trim_array"
LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# ------------------------------------------------------------------------------
# Rule values (um)
# ------------------------------------------------------------------------------

LATCHUP_REACH = 20.0
CIRCLE_POINTS = 256

# Each tier is (width above, parallel run above, space)
SPACING = [
    ("metal1",    "Metal1.drawing",    [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    ("metal2",    "Metal2.drawing",    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal3",    "Metal3.drawing",    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal4",    "Metal4.drawing",    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal5",    "Metal5.drawing",    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("topmetal2", "TopMetal2.drawing", [(5.0, 50.0, 5.0)]),
]

LAYERS = ["Activ.drawing", "Cont.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
          "PWell.block", "IND.drawing"] + [layer for _, layer, _ in SPACING]


class RuleError(Exception):
    pass


# ==============================================================================
# Input
# ==============================================================================

def kit_layers():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    path = Path(root, LAYER_FILE)
    if not path.is_file():
        raise RuleError(f"the kit's layer properties are missing at {path}")

    found = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and match:
            found[name] = (int(match[1]), int(match[2]))

    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise RuleError(f"{path} does not define {', '.join(missing)}")
    return {name: found[name] for name in LAYERS}


def read_layout(path, top_name):
    if not path.is_file():
        raise RuleError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read ({error})") from None
    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"{path} has no cell {top_name}")
    return layout, top


class Drawing:
    def __init__(self, layout, top, layers):
        self.layout = layout
        self.top = top
        self.layers = layers

    def dbu(self, microns):
        return int(round(microns / self.layout.dbu))

    def region(self, name):
        number, datatype = self.layers[name]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()


# ==============================================================================
# LU.b
# ==============================================================================
# N+ and the substrate tie follow the kit's DRC deck. N+ is Activ not covered
# by pSD or nSD:block, so bare Activ counts because nSD is generated. A tie is
# Activ under pSD with a contact on it. Both lie in PWell, which is everything
# outside NWell and PWell:block.

def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    points = [db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup(drawing):
    activ = drawing.region("Activ.drawing")
    psd = drawing.region("pSD.drawing")
    well = drawing.region("NWell.drawing") + drawing.region("PWell.block")

    nplus = (activ - psd - drawing.region("nSD.block") - well).merged()
    ties = ((activ & psd) - well).merged().interacting(drawing.region("Cont.drawing"))

    # The disc is inscribed, so a point within a few nm of the limit reads as
    # a violation rather than a pass
    reach = ties.minkowski_sum(circle(drawing.dbu(LATCHUP_REACH))).merged()
    beyond = nplus - reach
    return nplus.count(), ties.count(), nplus.interacting(beyond).count()


# ==============================================================================
# Wide-metal spacing
# ==============================================================================
# The wide part of a line is found by sizing down and back up by half the
# width, so a line of exactly the limit width is not wide. Shielding is off
# because a wide line's own copy in the layer hides every gap between two
# wide lines. A gap is counted once, however many tiers or edge pairs flag it.

def spacing(drawing, layer, tiers, outside=None):
    metal = drawing.region(layer)
    checked = metal - outside if outside is not None else metal

    measured = 0
    markers = db.Region()
    for index, (width, run, space) in enumerate(tiers):
        half = drawing.dbu(width / 2)
        wide = checked.sized(-half).sized(half) & checked
        if index == 0:
            measured = metal.interacting(wide).count()
        pairs = metal.separation_check(wide, drawing.dbu(space), False, db.Metrics.Projection,
                                       None, drawing.dbu(run) + 1, None, False)
        markers += pairs.polygons(1)
    return measured, markers.merged().count()


# ==============================================================================
# Report
# ==============================================================================

def measure(path, top_name, layers):
    layout, top = read_layout(path, top_name)
    drawing = Drawing(layout, top, layers)
    lub = latchup(drawing)
    metal = []
    for label, layer, tiers in SPACING:
        outside = drawing.region("IND.drawing") if label == "topmetal2" else None
        metal.append((label, *spacing(drawing, layer, tiers, outside)))
    return lub, metal


def layout_lines(lub, metal, prefix="", owner=""):
    shapes, ties, violations = lub
    lines = [f"{prefix}lub_shapes = {shapes}", f"{prefix}lub_ties = {ties}"]
    if shapes:
        lines.append(f"{prefix}lub_violations = {violations}")
    else:
        lines.append(f"{owner}lub: nothing measured, no N+ area outside an N-well")

    for label, shapes, violations in metal:
        lines.append(f"{prefix}{label}_space_shapes = {shapes}")
        if shapes:
            lines.append(f"{prefix}{label}_space_violations = {violations}")

    shapes = sum(shapes for _, shapes, _ in metal)
    lines.append(f"{prefix}metal_space_shapes = {shapes}")
    if shapes:
        lines.append(f"{prefix}metal_space_violations = {sum(v for _, _, v in metal)}")
    else:
        lines.append(f"{owner}metal_space: nothing measured, no line wider than its rule's width")
    return lines


# A layout with nothing to measure for a rule is left out of that rule's
# total and named, so the total never rests on it.

def total_lines(results):
    lines = []
    measured = [(top, lub) for top, lub, _ in results if lub[0]]
    lines.append(f"lub_shapes = {sum(lub[0] for _, lub, _ in results)}")
    lines.append(f"lub_ties = {sum(lub[1] for _, lub, _ in results)}")
    if measured:
        lines.append(f"lub_violations = {sum(lub[2] for _, lub in measured)}")
    else:
        lines.append("lub: nothing measured, no N+ area outside an N-well in any layout")
    for top, lub, _ in results:
        if not lub[0]:
            lines.append(f"lub: {top} has no N+ area outside an N-well and is left out of the total")

    counts = [(top, sum(s for _, s, _ in metal), sum(v for _, _, v in metal)) for top, _, metal in results]
    lines.append(f"metal_space_shapes = {sum(shapes for _, shapes, _ in counts)}")
    if any(shapes for _, shapes, _ in counts):
        lines.append(f"metal_space_violations = {sum(v for _, shapes, v in counts if shapes)}")
    else:
        lines.append("metal_space: nothing measured, no line wider than its rule's width in any layout")
    for top, shapes, _ in counts:
        if not shapes:
            lines.append(f"metal_space: {top} has no line wider than its rule's width and is left out of the total")
    return lines


def main(arguments):
    if len(arguments) <= 2:
        path = Path(arguments[0]) if arguments else DEFAULT_GDS
        top_name = arguments[1] if len(arguments) > 1 else DEFAULT_TOP
        pairs = [(path, top_name)]
    elif len(arguments) % 2 == 0:
        pairs = [(Path(arguments[k]), arguments[k + 1]) for k in range(0, len(arguments), 2)]
    else:
        raise RuleError("usage: rules.py [GDS [TOP]] or rules.py GDS TOP GDS TOP ...")

    tops = [top for _, top in pairs]
    repeated = sorted({top for top in tops if tops.count(top) > 1})
    if repeated:
        raise RuleError(f"top cell {', '.join(repeated)} given twice, so its figures would clash")

    layers = kit_layers()
    results = [(top, *measure(path, top, layers)) for path, top in pairs]

    if len(results) == 1:
        _, lub, metal = results[0]
        lines = layout_lines(lub, metal)
    else:
        lines = []
        for top, lub, metal in results:
            lines += layout_lines(lub, metal, f"{top}_", f"{top} ")
        lines += total_lines(results)
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RuleError as error:
        sys.stderr.write(f"rules.py: {error}\n")
        sys.exit(1)
    except Exception as error:
        sys.stderr.write(f"rules.py: {type(error).__name__}: {error}\n")
        sys.exit(1)
