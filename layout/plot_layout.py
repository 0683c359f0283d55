#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py : generates doc/LEAF.png from each drawn leaf
# ==============================================================================
"""Run with the klayout module of $PYTHON_EXE after `make layout`:
$PYTHON_EXE layout/plot_layout.py [LEAF ...]
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ("trim_array", "ref_legs", "bank_mirror", "comparator_core")
WIDTH = 800


def plot(leaf, colours):
    gds = ROOT / "build" / "gds" / f"{leaf}.gds"
    png = ROOT / "doc" / f"{leaf}.png"
    if not gds.is_file():
        sys.exit(f"plot_layout: {gds} is missing")

    # The image keeps the cell's aspect ratio
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    height = max(200, min(800, round(WIDTH * box.height() / box.width())))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(png), WIDTH, height, 1, 1, 0, db.DBox(), False)
    print(f"wrote {png.relative_to(ROOT)}: {png.stat().st_size // 1024} kB")


def main():
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not colours.is_file():
        sys.exit(f"plot_layout: {colours} is missing")
    for leaf in sys.argv[1:] or LEAVES:
        plot(leaf, colours)


if __name__ == "__main__":
    main()
