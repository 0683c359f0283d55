# ==============================================================================
# kit.py : SG13G2 layers, rules and drawing primitives
# ==============================================================================

from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
GRID = 0.005

# ------------------------------------------------------------------------------
# Layers (sg13g2.lyp)
# ------------------------------------------------------------------------------

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
NSD      = (7, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
PSD      = (14, 0)
VIA1     = (19, 0)
SALBLOCK = (28, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
NWELL    = (31, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)
HEATRES  = (52, 0)
TEXT     = (63, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)
PIN      = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}
LABEL    = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

CUT       = 0.16        # Cnt.a
CUT_PITCH = 0.34        # Cnt.a + Cnt.b
CUT_INSET = 0.07        # Cnt.c
DIFFUSION = 0.34        # Cnt.c + Cnt.a + Cnt.f
ENDCAP    = 0.18        # Gat.c
HEAD      = 0.37        # Cnt.e + Cnt.a + Cnt.d
VIA       = 0.19        # V1.a, V2.a and V3.a
RING      = 0.6         # tie rings and straps
TIE_PITCH = 1.0         # contacts along a tie

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    cut(cell, VIA1, x, y, VIA)


def frame(cell, layer, x0, y0, x1, y1, width):
    box(cell, layer, x0, y0, x1, y0 + width)
    box(cell, layer, x0, y1 - width, x1, y1)
    box(cell, layer, x0, y0, x0 + width, y1)
    box(cell, layer, x1 - width, y0, x1, y1)


def label(cell, layer, text, x0, y0, x1, y1):
    box(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# ------------------------------------------------------------------------------
# Ties
# ------------------------------------------------------------------------------

def cut_row(cell, x0, x1, y, pitch=TIE_PITCH):
    """Contacts along a tie, never more than half a pitch from its ends (LU.d)."""
    x0, x1 = x0 + 0.08, x1 - 0.08
    count = max(1, int((x1 - x0 - CUT) // pitch) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        cut(cell, CONT, start + index * pitch, y, CUT)


def cut_column(cell, x, y0, y1, pitch=TIE_PITCH):
    y0, y1 = y0 + 0.08, y1 - 0.08
    count = max(1, int((y1 - y0 - CUT) // pitch) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        cut(cell, CONT, x, start + index * pitch, CUT)


def tie_ring(cell, x0, y0, x1, y1):
    """A contacted tie ring of width RING inside the box."""
    for layer in (ACTIV, METAL1):
        frame(cell, layer, x0, y0, x1, y1, RING)
    cut_row(cell, x0, x1, y0 + RING / 2)
    cut_row(cell, x0, x1, y1 - RING / 2)
    cut_column(cell, x0 + RING / 2, y0 + RING, y1 - RING)
    cut_column(cell, x1 - RING / 2, y0 + RING, y1 - RING)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write(library, leaf):
    """Writes build/gds/LEAF.gds and returns its path from the project root."""
    path = GDS / f"{leaf}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return path.relative_to(ROOT)
