#!/usr/bin/env python3
# ==============================================================================
# plot_array.py : generates doc/trim_array.png from the drawn array
# ==============================================================================
"""Run with the klayout module of $PYTHON_EXE after `make layout`:
$PYTHON_EXE layout/plot_array.py
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "trim_array.gds"
PNG = ROOT / "doc" / "trim_array.png"
SIZE = (800, 640)


def main():
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for needed in (GDS, colours):
        if not needed.is_file():
            sys.exit(f"plot_array: {needed} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(PNG), *SIZE, 1, 1, 0, db.DBox(), False)
    print(f"wrote {PNG.relative_to(ROOT)}: {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
