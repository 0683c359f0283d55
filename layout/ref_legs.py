#!/usr/bin/env python3
# ==============================================================================
# ref_legs.py : matched legs of the beta multiplier, drawn
# ==============================================================================

import math

import gdstk

import trim_array as unit
from kit import (ACTIV, CONT, CUT, DIFFUSION, ENDCAP, EXTBLOCK, GATPOLY, HEAD, HEATRES, METAL1, METAL2, METAL3,
                 NSD, NWELL, PIN, POLYRES, PSD, RING, SALBLOCK, TEXT, VIA, VIA2, box, cut, cut_row, frame, label,
                 snap, tie_ring, via1, write)

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The PMOS legs use the trim array's own unit, so that they match the DAC's
# units in shape. The other devices are drawn as that unit is: gate along x,
# a contact row at each end of the channel, poly head on the right.

CUT_PITCH  = 0.36
NMOS_UNIT  = (5.35, 4.0)
PMOS_CASC  = (9.94, 1.0)
NMOS_CASC  = (2.95, 1.0)
RS_WIDTH   = 2.0
RS_LENGTH  = 21.2

# ------------------------------------------------------------------------------
# Grid and straps
# ------------------------------------------------------------------------------
# PMOS: one row of 32 units, ABBA, in a ring of dummies, with the trim
# array's row straps. NMOS: 4 rows of 10 fingers between two dummies, with
# M1 in columns 3 and 8 of every row.

P_COLUMNS, P_ROWS = 34, 3
P_PITCH_Y   = unit.STRAP_HIGH + 0.45 + unit.TRACK_TOP + unit.TRACK_PITCH + unit.TRACK_WIDTH
N_COLUMNS, N_ROWS = 12, 4
N_PITCH_X   = 6.2
N_PITCH_Y   = 7.2
M1_PLACES   = (3, 8)
N_GATES     = {"VBN": 1.2, "VBN2": 2.8}     # gate straps above the finger's lower edge
TIE         = (0.75, 1.11)                  # ptap above each NMOS row, from the source edge
STRAP       = (0.69, 1.17)
TIE_PSD     = (0.55, 1.29)
TRACK_WIDTH = unit.TRACK_WIDTH
TRACKS      = (-0.75, -1.35)                # drain tracks below a row's lower edge
JOG         = unit.JOG
CASCODE_X   = (0.0, 12.5)                   # the B leg's cascodes left, the A leg's right
JUMPER_X    = 1.0                           # drain jumper and source jog, from a cascode's left edge
VERTICAL_X  = 75.0                          # first Metal3 line right of the NMOS rows
VERTICAL_PITCH = 0.8
VERTICALS   = ["VBN2", "VBN", "na", "nb", "nrs"]


def contacts(cell, width, y):
    """A contact row across a channel end, with its Metal1 pad."""
    count = int((width - 0.3 - CUT) // CUT_PITCH) + 1
    start = width / 2 - (count - 1) * CUT_PITCH / 2
    for index in range(count):
        cut(cell, CONT, start + index * CUT_PITCH, y, CUT)
    box(cell, METAL1, start - CUT / 2 - 0.05, y - 0.13, start + (count - 1) * CUT_PITCH + CUT / 2 + 0.05, y + 0.13)


def transistor(name, width, length, pmos):
    cell = gdstk.Cell(name)
    box(cell, ACTIV, 0, -DIFFUSION, width, length + DIFFUSION)
    box(cell, GATPOLY, -ENDCAP, 0, width + HEAD, length)
    if pmos:
        box(cell, PSD, -0.48, -DIFFUSION - 0.18, width + 0.46, length + DIFFUSION + 0.18)
    contacts(cell, width, -DIFFUSION + 0.15)
    contacts(cell, width, length + DIFFUSION - 0.15)
    return cell


def gate_x(width):
    return width + HEAD - 0.15


def resistor():
    """rhigh as the kit's PCell draws it, w 2 um and l 21.2 um, PLUS at the bottom."""
    cell = gdstk.Cell("rhigh")
    w, l = RS_WIDTH, RS_LENGTH
    for y0, y1 in ((-0.43, 0), (l, l + 0.43)):
        box(cell, GATPOLY, 0, y0, w, y1)
    for layer in (PSD, NSD):
        for y0, y1 in ((-0.61, 0.18), (0, l), (l - 0.18, l + 0.61)):
            box(cell, layer, -0.18, y0, w + 0.18, y1)
    box(cell, EXTBLOCK, -0.18, -0.61, w + 0.18, 0.18)
    box(cell, EXTBLOCK, -0.2, 0, w + 0.2, l)
    box(cell, EXTBLOCK, -0.18, l - 0.18, w + 0.18, l + 0.61)
    box(cell, SALBLOCK, -0.2, 0, w + 0.2, l)
    box(cell, POLYRES, 0, 0, w, l)
    box(cell, HEATRES, 0, 0, w, l)
    for y in (-0.28, l + 0.28):
        box(cell, CONT, 0.07, y - 0.08, w - 0.07, y + 0.08)
        box(cell, METAL1, 0.02, y - 0.13, w - 0.02, y + 0.13)
        box(cell, PIN[METAL1], 0.02, y - 0.13, w - 0.02, y + 0.13)
    cell.add(gdstk.Label("rhigh r=14790.204", (w / 2, l / 2), rotation=math.pi / 2, magnification=0.1,
                         layer=TEXT[0], texttype=TEXT[1]))
    cell.add(gdstk.Label("rhigh", (w / 2, l / 2), magnification=0.001, layer=HEATRES[0], texttype=HEATRES[1]))
    return cell, (-0.28, l + 0.28)


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def pmos_role(column, row):
    if column in (0, P_COLUMNS - 1) or row in (0, P_ROWS - 1):
        return "dummy"
    return "pa" if (column - 1) % 4 in (0, 3) else "pb"


def nmos_role(column):
    if column in (0, N_COLUMNS - 1):
        return "dummy"
    return "M1" if column in M1_PLACES else "M2"


def via_stack(cell, x, y):
    """Metal1 to the Metal3 line at x, the two vias side by side."""
    via1(cell, x - 0.4, y)
    box(cell, METAL2, x - 0.6, y - 0.15, x + 0.15, y + 0.15)
    cut(cell, VIA2, x, y, VIA)


def wire(cell, layer, x0, y0, x1, y1, width=TRACK_WIDTH):
    """A straight line of the given width between two points on x or y."""
    half = width / 2
    box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def build():
    library = gdstk.Library("ref_legs", unit=1e-6, precision=1e-9)
    punit = unit.unit_cell()
    punit.name = "legs_punit"
    nunit = transistor("legs_nunit", *NMOS_UNIT, False)
    pcasc = transistor("legs_pcasc", *PMOS_CASC, True)
    ncasc = transistor("legs_ncasc", *NMOS_CASC, False)
    rhigh, rs_pads = resistor()
    top = gdstk.Cell("ref_legs")
    library.add(punit, nunit, pcasc, ncasc, rhigh, top)

    # Vertical plan, from the PMOS rows down
    p_base = 0.0
    cascode_p = p_base - 6.0
    n_cascode = p_base - 12.0
    n_base = n_cascode - 29.0
    bar = (p_base - 9.6, p_base - 9.0)

    # --------------------------------------------------------------------------
    # PMOS units, as the trim array's rows
    # --------------------------------------------------------------------------
    p_left = -ENDCAP - 1.6
    p_right = (P_COLUMNS - 1) * unit.PITCH_X + unit.WIDTH + HEAD + 0.6
    p_bottom = cascode_p - 1.5
    p_top = (P_ROWS - 1) * P_PITCH_Y + unit.STRAP_HIGH - 0.1
    spine = (-ENDCAP - 1.0, -ENDCAP - 0.4)
    p_riser = {"pa": p_right + RING + 0.8, "pb": p_right + RING + 0.8 + VERTICAL_PITCH}
    riser_top = {}

    vertical = {net: VERTICAL_X + index * VERTICAL_PITCH for index, net in enumerate(VERTICALS)}
    rs_x = vertical["nrs"] + 2.0
    well = (p_left - RING - 0.5, p_bottom - RING - 0.5, p_right + RING + 0.5, p_top + RING + 0.5)
    substrate = (well[0] - 1.0 - RING, n_base - N_PITCH_Y + NMOS_UNIT[1] + STRAP[1] - RING,
                 rs_x + RS_WIDTH + 1.5 + RING, well[3] + 1.0 + RING)
    inner = (substrate[0] + RING, substrate[2] - RING)

    for row in range(P_ROWS):
        y = p_base + row * P_PITCH_Y
        for column in range(P_COLUMNS):
            x = column * unit.PITCH_X
            role = pmos_role(column, row)
            top.add(gdstk.Reference(punit, (snap(x), snap(y))))
            if role == "dummy":
                cut(top, CONT, x + unit.GATE_CUT_X, y + unit.LENGTH - 0.32, CUT)
                box(top, METAL1, x + unit.GATE_CUT_X - 0.13, y + unit.LENGTH - 0.45, x + unit.GATE_CUT_X + 0.13,
                    y + unit.STRAP_LOW + 0.1)
                box(top, METAL1, x + JOG[0], y - P_PITCH_Y + unit.STRAP_HIGH - 0.1, x + JOG[1], y + unit.DRAIN_CUT)
                continue
            cut(top, CONT, x + unit.GATE_CUT_X, y + unit.GATE_STRAP, CUT)
            track = y + TRACKS[role == "pb"]
            box(top, METAL1, x + JOG[0], track - VIA / 2 - 0.05, x + JOG[1], y + unit.DRAIN_CUT)
            via1(top, x + sum(JOG) / 2, track)

        if 0 < row < P_ROWS - 1:
            for net, offset in zip(("pa", "pb"), TRACKS):
                first = min(column for column in range(P_COLUMNS) if pmos_role(column, row) == net)
                wire(top, METAL2, first * unit.PITCH_X + sum(JOG) / 2, y + offset, p_riser[net], y + offset)
                cut(top, VIA2, p_riser[net], y + offset, VIA)
                riser_top[net] = max(riser_top.get(net, y + offset), y + offset)
            box(top, METAL1, spine[0], y + unit.GATE_STRAP - 0.15, (P_COLUMNS - 2) * unit.PITCH_X + unit.WIDTH + HEAD + 0.1,
                y + unit.GATE_STRAP + 0.15)
            via1(top, sum(spine) / 2, y + unit.GATE_STRAP)

    # VDDA straps over the well ties, one above each row and one below the first
    for row in range(-1, P_ROWS):
        y = p_base + row * P_PITCH_Y
        box(top, ACTIV, p_left - 0.1, y + unit.TIE_LOW, p_right + 0.1, y + unit.STRAP_HIGH)
        box(top, METAL1, p_left - 0.1, y + unit.STRAP_LOW, p_right + 0.1, y + unit.STRAP_HIGH)
        cut_row(top, p_left + 0.1, p_right - 0.1, y + (unit.TIE_LOW + unit.STRAP_HIGH) / 2)

    # --------------------------------------------------------------------------
    # PMOS cascodes, in the well below the units
    # --------------------------------------------------------------------------
    width, length = PMOS_CASC
    for net, x in zip(("pb", "pa"), CASCODE_X):
        top.add(gdstk.Reference(pcasc, (snap(x), snap(cascode_p))))
        line = p_base + unit.STRAP_LOW - P_PITCH_Y - 0.65 - 0.6 * (net == "pb")
        source = cascode_p + length + DIFFUSION - 0.15
        box(top, METAL1, x + JUMPER_X - 0.13, source, x + JUMPER_X + 0.13, line + VIA / 2 + 0.05)
        via1(top, x + JUMPER_X, line)
        wire(top, METAL2, x + JUMPER_X, line, p_riser[net], line)
        cut(top, VIA2, p_riser[net], line, VIA)
        wire(top, METAL3, p_riser[net], line, p_riser[net], riser_top[net])
    gate_y = cascode_p + length / 2
    for x in CASCODE_X:
        cut(top, CONT, x + gate_x(width), gate_y, CUT)
    vbpc_end = CASCODE_X[1] + gate_x(width) + 1.2
    wire(top, METAL1, CASCODE_X[0] + gate_x(width), gate_y, vbpc_end, gate_y)
    label(top, METAL1, "VBPC", vbpc_end - 0.6, gate_y - 0.15, vbpc_end + 0.15, gate_y + 0.15)

    # --------------------------------------------------------------------------
    # NMOS cascodes, below the well
    # --------------------------------------------------------------------------
    width, length = NMOS_CASC
    drain_y = n_cascode + length + DIFFUSION - 0.15
    source_y = n_cascode - DIFFUSION + 0.15
    cascode_drain_p = cascode_p - DIFFUSION + 0.15
    junction = cascode_drain_p - 0.6
    for net, x in zip(("nb", "na"), CASCODE_X):
        top.add(gdstk.Reference(ncasc, (snap(x), snap(n_cascode))))
        jumper = x + JUMPER_X

        # Drain to the PMOS cascode's drain
        box(top, METAL1, jumper - 0.13, junction - VIA / 2 - 0.05, jumper + 0.13, cascode_drain_p)
        via1(top, jumper, junction)
        via1(top, jumper, drain_y)
        wire(top, METAL2, jumper, junction, jumper, drain_y)

        # Source to its drain tracks
        line = n_cascode + TRACKS[net == "nb"]
        box(top, METAL1, jumper - 0.13, line - VIA / 2 - 0.05, jumper + 0.13, source_y)
        via1(top, jumper, line)
        wire(top, METAL2, jumper, line, vertical[net], line)
        cut(top, VIA2, vertical[net], line, VIA)
    gate_y = n_cascode + length / 2
    for x in CASCODE_X:
        cut(top, CONT, x + gate_x(width), gate_y, CUT)
    vbnc_end = CASCODE_X[1] + gate_x(width) + 1.2
    wire(top, METAL1, CASCODE_X[0] + gate_x(width), gate_y, vbnc_end, gate_y)
    label(top, METAL1, "VBNC", vbnc_end - 0.6, gate_y - 0.15, vbnc_end + 0.15, gate_y + 0.15)

    # VBP joins the PMOS gate spine, VBN the NMOS gate line
    vbp_x = CASCODE_X[0] + JUMPER_X
    vbn_x = CASCODE_X[1] + JUMPER_X
    spine_low = junction - 0.15
    box(top, METAL2, spine[0], spine_low, spine[1], P_PITCH_Y * (P_ROWS - 2) + unit.GATE_STRAP + 0.3)
    wire(top, METAL2, sum(spine) / 2, junction, vbp_x, junction)
    label(top, METAL2, "VBP", spine[0], P_PITCH_Y + unit.GATE_STRAP - 1.3, spine[1], P_PITCH_Y + unit.GATE_STRAP - 0.3)
    vbn_y = sum(bar) / 2
    wire(top, METAL2, vbn_x, vbn_y, vertical["VBN"], vbn_y)
    cut(top, VIA2, vertical["VBN"], vbn_y, VIA)

    # --------------------------------------------------------------------------
    # NMOS pair
    # --------------------------------------------------------------------------
    width, length = NMOS_UNIT
    n_right = (N_COLUMNS - 1) * N_PITCH_X + width + HEAD
    spans = {}
    for row in range(N_ROWS):
        y = n_base + row * N_PITCH_Y
        source = y + length + DIFFUSION - 0.15
        drain = y - DIFFUSION + 0.15
        for column in range(N_COLUMNS):
            x = column * N_PITCH_X
            role = nmos_role(column)
            top.add(gdstk.Reference(nunit, (snap(x), snap(y))))
            jog = x + sum(JOG) / 2
            if role == "M2":
                via1(top, jog, source)
            else:
                box(top, METAL1, x + JOG[0], source, x + JOG[1], y + length + STRAP[0] + 0.1)
            if role == "dummy":
                gate = x + gate_x(width)
                cut(top, CONT, gate, y + length - 0.32, CUT)
                box(top, METAL1, gate - 0.13, y + length - 0.45, gate + 0.13, y + length + STRAP[0] + 0.1)
                box(top, METAL1, x + JOG[0], y - N_PITCH_Y + length + STRAP[1] - 0.1, x + JOG[1], drain)
                continue
            net = "na" if role == "M1" else "nb"
            track = y + TRACKS[net == "nb"]
            box(top, METAL1, x + JOG[0], track - VIA / 2 - 0.05, x + JOG[1], drain)
            via1(top, jog, track)
            cut(top, CONT, x + gate_x(width), y + N_GATES["VBN" if role == "M1" else "VBN2"], CUT)
            spans.setdefault((row, net), []).append(jog)
            if role == "M2":
                spans.setdefault((row, "nrs"), []).append(jog)
            spans.setdefault((row, "VBN" if role == "M1" else "VBN2"), []).append(x + gate_x(width))

        # Drain and source tracks out to the Metal3 lines
        for net, level in (("na", y + TRACKS[0]), ("nb", y + TRACKS[1]), ("nrs", source)):
            wire(top, METAL2, min(spans[row, net]), level, vertical[net], level)
            cut(top, VIA2, vertical[net], level, VIA)

        # Gate straps
        for net, offset in N_GATES.items():
            wire(top, METAL1, min(spans[row, net]), y + offset, vertical[net] - 0.2, y + offset)
            via_stack(top, vertical[net], y + offset)

        # VSS strap over its tie
        box(top, ACTIV, inner[0] - 0.1, y + length + TIE[0], n_right + 0.1, y + length + TIE[1])
        box(top, PSD, inner[0] - 0.1, y + length + TIE_PSD[0], n_right + 0.3, y + length + TIE_PSD[1])
        box(top, METAL1, inner[0] - 0.1, y + length + STRAP[0], n_right + 0.1, y + length + STRAP[1])
        cut_row(top, inner[0] + 0.3, n_right - 0.1, y + length + sum(TIE) / 2)

    # Metal3 lines
    lowest = n_base + TRACKS[1]
    ends = {"VBN2": n_base + (N_ROWS - 1) * N_PITCH_Y + N_GATES["VBN2"], "VBN": vbn_y,
            "na": n_cascode + TRACKS[0], "nb": n_cascode + TRACKS[1],
            "nrs": n_base + (N_ROWS - 1) * N_PITCH_Y + length + DIFFUSION - 0.15}
    plus = n_base + rs_pads[0]
    for net, x in vertical.items():
        wire(top, METAL3, x, plus if net == "nrs" else lowest, x, ends[net])
    label(top, METAL3, "VBN2", vertical["VBN2"] - 0.15, lowest, vertical["VBN2"] + 0.15, lowest + 1.0)
    label(top, METAL3, "VBN", vertical["VBN"] - 0.15, lowest, vertical["VBN"] + 0.15, lowest + 1.0)

    # --------------------------------------------------------------------------
    # RS from nrs to RSN
    # --------------------------------------------------------------------------
    rs_y = n_base
    top.add(gdstk.Reference(rhigh, (snap(rs_x), snap(rs_y))))
    wire(top, METAL2, vertical["nrs"], plus, rs_x + RS_WIDTH / 2, plus)
    cut(top, VIA2, vertical["nrs"], plus, VIA)
    via1(top, rs_x + RS_WIDTH / 2, plus)
    minus = rs_y + rs_pads[1]
    label(top, METAL1, "RSN", rs_x + 0.5, minus - 0.13, rs_x + RS_WIDTH - 0.5, minus + 0.13)

    # --------------------------------------------------------------------------
    # Well, well tie ring and substrate tie ring
    # --------------------------------------------------------------------------
    box(top, NWELL, *well)
    tie_ring(top, p_left - RING, p_bottom - RING, p_right + RING, p_top + RING)
    middle = (p_bottom + p_top) / 2
    label(top, METAL1, "VDDA", p_left - RING, middle - 0.5, p_left, middle + 0.5)

    frame(top, PSD, substrate[0] - 0.1, substrate[1] - 0.1, substrate[2] + 0.1, substrate[3] + 0.1, RING + 0.2)
    tie_ring(top, *substrate)
    box(top, ACTIV, inner[0], bar[0], inner[1], bar[1])
    box(top, METAL1, inner[0], bar[0], inner[1], bar[1])
    box(top, PSD, inner[0], bar[0] - 0.1, inner[1], bar[1] + 0.1)
    cut_row(top, *inner, sum(bar) / 2)
    label(top, METAL1, "VSS", substrate[0], middle - 0.5, substrate[0] + RING, middle + 0.5)

    return library


def main():
    print(f"wrote {write(build(), 'ref_legs')}")


if __name__ == "__main__":
    main()
