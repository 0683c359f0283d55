#!/usr/bin/env python3
# ==============================================================================
# diffusion.py : junction areas and perimeters of sg13_lv devices
# ==============================================================================
"""Prints as, ad, ps and pd for a device, by the kit's own rule for fingered
devices (outer diffusion 0.34 um, inner 0.38 um).

Usage: python3 sizing/diffusion.py W_um NG
"""

import sys

OUTER = 0.34
INNER = 0.38


def junctions(width, fingers):
    finger = width / fingers
    if fingers % 2:
        area = finger * (OUTER + (fingers - 1) / 2 * INNER)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + OUTER + (fingers - 1) / 2 * INNER)
        return area, area, perimeter, perimeter
    source_area = finger * (2 * OUTER + max(0, (fingers - 2) / 2) * INNER)
    drain_area = finger * INNER / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * OUTER + max(fingers - 2, 0) / 2 * INNER)
    drain_perimeter = (finger + INNER) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def text(width, fingers):
    source_area, drain_area, source_perimeter, drain_perimeter = junctions(width, fingers)
    return (f"as={source_area:.3g}p ad={drain_area:.3g}p "
            f"ps={source_perimeter:.3g}u pd={drain_perimeter:.3g}u")


if __name__ == "__main__":
    print(text(float(sys.argv[1]), int(sys.argv[2])))
