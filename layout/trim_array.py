#!/usr/bin/env python3
# ==============================================================================
# trim_array.py : common-centroid unit PMOS array of the trim DAC
# ==============================================================================

import math

import gdstk

from kit import (ACTIV, CONT, CUT, DIFFUSION, ENDCAP, GATPOLY, HEAD, METAL1, METAL2, METAL3, NWELL, PSD, RING,
                 VIA, VIA2, box, cut, cut_row, frame, label, snap, tie_ring, via1, write)

# ------------------------------------------------------------------------------
# Unit PMOS, sg13_lv_pmos W 1.26 um, L 10 um, one finger
# ------------------------------------------------------------------------------
# The gate runs along y with the source at the top and the drain at the
# bottom. The poly reaches past the channel on the right for its contact.

WIDTH       = 1.26
LENGTH      = 10.0
PSD_OVER    = 0.30        # pSD.i, gate enclosure along x
CUTS_X      = (0.29, 0.63, 0.97)
PAD         = (0.16, 1.10)
DRAIN_CUT   = -DIFFUSION + 0.15
SOURCE_CUT  = LENGTH + DIFFUSION - 0.15
GATE_CUT_X  = WIDTH + HEAD - 0.15

# ------------------------------------------------------------------------------
# Grid and straps
# ------------------------------------------------------------------------------

COLUMNS     = 45          # 43 units and a dummy at each end
ROWS        = 5           # 3 unit rows and a dummy row at each end
PITCH_X     = 2.2
TRACKS      = 6           # most nets that share one channel
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
TRACK_TOP   = 0.6         # below the gate's lower edge
STRAP_LOW   = LENGTH + 0.06
STRAP_HIGH  = LENGTH + 0.95
TIE_LOW     = LENGTH + 0.59
CHANNEL     = TRACK_TOP + TRACKS * TRACK_PITCH - TRACK_PITCH + TRACK_WIDTH
PITCH_Y     = STRAP_HIGH + 0.45 + CHANNEL
GATE_STRAP  = LENGTH / 2  # VBP strap centre
JOG         = (0.5, 0.76)
UH_RISER    = (0.48, 0.78)
RISER_PITCH = 0.8
NETS        = ["U0", "U1", "U2", "U3", "U4", "U5", "U6", "UH"]

CENTRE_COLUMN, CENTRE_ROW = COLUMNS // 2, ROWS // 2


def unit_cell():
    cell = gdstk.Cell("trim_unit")
    box(cell, ACTIV, 0, -DIFFUSION, WIDTH, LENGTH + DIFFUSION)
    box(cell, GATPOLY, -ENDCAP, 0, WIDTH + HEAD, LENGTH)
    box(cell, PSD, -ENDCAP - PSD_OVER, -DIFFUSION - 0.18, PITCH_X - ENDCAP - PSD_OVER,
        LENGTH + DIFFUSION + 0.18)
    for y in (DRAIN_CUT, SOURCE_CUT):
        for x in CUTS_X:
            cut(cell, CONT, x, y, CUT)
        box(cell, METAL1, PAD[0], y - 0.13, PAD[1], y + 0.13)
    return cell


# ------------------------------------------------------------------------------
# Assignment of units to bits
# ------------------------------------------------------------------------------
# Places are offsets from the centre unit. Off the centre row a group takes
# mirrored quads, and on it two neighbouring mirrored pairs, so that every
# group is symmetric in both axes. The sets are dealt out from the centre
# outwards, each to the group furthest behind its share, which interleaves
# the groups from the centre to the edge.

def assignment():
    half_columns, half_rows = CENTRE_COLUMN - 1, CENTRE_ROW - 1
    places = {(0, 0): "U0", (-1, 0): "UH_0", (1, 0): "UH_1", (0, 1): "U1", (0, -1): "U1"}
    sets = [[(x, y), (-x, y), (x, -y), (-x, -y)]
            for x in range(1, half_columns + 1) for y in range(1, half_rows + 1)]
    sets += [[(x, 0), (-x, 0), (x + 1, 0), (-x - 1, 0)] for x in range(2, half_columns, 2)]
    sets.sort(key=lambda places: min(math.hypot(x * PITCH_X, y * PITCH_Y) for x, y in places))

    share = {f"U{bit}": 2 ** bit for bit in range(2, 7)}
    left = dict(share)
    for group in sets:
        net = max((net for net in left if left[net]), key=lambda net: (left[net] / share[net], share[net]))
        left[net] -= len(group)
        places.update((place, net) for place in group)
    assert not any(left.values()) and len(places) == 129, "the core does not hold the groups"

    groups = {}
    for place, role in places.items():
        groups.setdefault(role.split("_")[0], set()).add(place)
    for group in groups.values():
        assert group == {(-x, y) for x, y in group} == {(x, -y) for x, y in group}, "a group is not symmetric"

    return {(column, row): places.get((column - CENTRE_COLUMN, row - CENTRE_ROW), "dummy")
            for column in range(COLUMNS) for row in range(ROWS)}


def drain_net(role):
    return {"UH_0": "uh_mid", "UH_1": "UH", "dummy": "VDDA"}.get(role, role)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def build():
    library = gdstk.Library("trim_array", unit=1e-6, precision=1e-9)
    unit = unit_cell()
    top = gdstk.Cell("trim_array")
    library.add(unit, top)
    roles = assignment()
    uh_column = next(column for (column, _), role in roles.items() if role == "UH_1")

    # Frame
    left_inner = -ENDCAP - 1.6
    right_inner = (COLUMNS - 1) * PITCH_X + WIDTH + HEAD + 0.6
    bottom_inner = -PITCH_Y + STRAP_HIGH
    top_inner = (ROWS - 1) * PITCH_Y + STRAP_HIGH - 0.1
    spine = (-ENDCAP - 1.0, -ENDCAP - 0.4)
    well = (left_inner - RING - 0.5, bottom_inner - RING - 0.5, right_inner + RING + 0.5, top_inner + RING + 0.5)
    substrate = (well[0] - 1.0 - RING, well[1] - 1.0 - RING, well[2] + 1.0 + RING, well[3] + 1.0 + RING)
    risers = {net: substrate[2] + 1.0 + index * RISER_PITCH for index, net in enumerate(NETS)}
    riser_top = {}

    # Units and gate ties
    # A dummy's gate contact sits next to its source, so that it reaches the
    # VDDA strap without crossing the VBP strap of its row.
    for (column, row), role in roles.items():
        x, y = column * PITCH_X, row * PITCH_Y
        top.add(gdstk.Reference(unit, (snap(x), snap(y))))
        if role == "dummy":
            cut(top, CONT, x + GATE_CUT_X, y + LENGTH - 0.32, CUT)
            box(top, METAL1, x + GATE_CUT_X - 0.13, y + LENGTH - 0.45, x + GATE_CUT_X + 0.13, y + STRAP_LOW + 0.1)
        else:
            cut(top, CONT, x + GATE_CUT_X, y + GATE_STRAP, CUT)

    for row in range(ROWS):
        y = row * PITCH_Y
        units = sorted((column, role) for (column, place_row), role in roles.items() if place_row == row)

        # Drain channel below the row
        nets = [net for net in ["uh_mid"] + NETS if any(drain_net(role) == net for _, role in units)]
        assert len(nets) <= TRACKS, f"row {row} needs {len(nets)} tracks"
        track = {net: y - TRACK_TOP - index * TRACK_PITCH - TRACK_WIDTH / 2 for index, net in enumerate(nets)}
        for column, role in units:
            x = column * PITCH_X
            net = drain_net(role)
            if net == "VDDA":  # down to the VDDA strap of the row below
                box(top, METAL1, x + JOG[0], y - PITCH_Y + STRAP_HIGH - 0.1, x + JOG[1], y + DRAIN_CUT)
                continue
            box(top, METAL1, x + JOG[0], track[net] - VIA / 2 - 0.05, x + JOG[1], y + DRAIN_CUT)
            via1(top, x + sum(JOG) / 2, track[net])
        for net in nets:
            first = min(column for column, role in units if drain_net(role) == net) * PITCH_X + JOG[0] - 0.1
            end = risers[net] + TRACK_WIDTH + 0.05 if net in risers else uh_column * PITCH_X + UH_RISER[1] + 0.1
            box(top, METAL2, first, track[net] - TRACK_WIDTH / 2, end, track[net] + TRACK_WIDTH / 2)
            if net in risers:
                cut(top, VIA2, risers[net] + TRACK_WIDTH / 2, track[net], VIA)
                riser_top[net] = max(riser_top.get(net, track[net]), track[net])

        # Source of the upper half-LSB unit, taken down to uh_mid
        gaps = []
        if row == CENTRE_ROW:
            x = uh_column * PITCH_X
            box(top, METAL1, x + PAD[0], y + STRAP_LOW, x + PAD[1], y + STRAP_LOW + 0.49)
            via1(top, x + sum(UH_RISER) / 2, y + STRAP_LOW + 0.34)
            box(top, METAL2, x + UH_RISER[0], track["uh_mid"] - TRACK_WIDTH / 2, x + UH_RISER[1], y + STRAP_LOW + 0.49)
            gaps.append((x + PAD[0] - 0.35, x + PAD[1] + 0.35))

        # VDDA strap over the well tie
        # The ring alone leaves the middle row more than 20 um from a well
        # tie (LU.a), so every strap carries a tie of its own.
        box(top, ACTIV, left_inner - 0.1, y + TIE_LOW, right_inner + 0.1, y + STRAP_HIGH)
        edges = [left_inner - 0.1] + [edge for gap in gaps for edge in gap] + [right_inner + 0.1]
        for start, end in zip(edges[::2], edges[1::2]):
            box(top, METAL1, start, y + STRAP_LOW, end, y + STRAP_HIGH)
            cut_row(top, start + 0.2, end - 0.2, y + (TIE_LOW + STRAP_HIGH) / 2)

        # VBP strap along the gate row
        if 0 < row < ROWS - 1:
            box(top, METAL1, spine[0], y + GATE_STRAP - 0.15, (COLUMNS - 2) * PITCH_X + WIDTH + HEAD + 0.1,
                y + GATE_STRAP + 0.15)
            via1(top, sum(spine) / 2, y + GATE_STRAP)

    # VBP spine
    spine_low, spine_high = PITCH_Y + GATE_STRAP - 0.3, (ROWS - 2) * PITCH_Y + GATE_STRAP + 0.3
    box(top, METAL2, spine[0], spine_low, spine[1], spine_high)
    label(top, METAL2, "VBP", spine[0], spine_low, spine[1], spine_low + 1.0)

    # Well, well tie ring and substrate tie ring
    box(top, NWELL, *well)
    tie_ring(top, left_inner - RING, bottom_inner - RING, right_inner + RING, top_inner + RING)
    middle = (bottom_inner + top_inner) / 2
    label(top, METAL1, "VDDA", left_inner - RING, middle - 0.5, left_inner, middle + 0.5)
    frame(top, PSD, substrate[0] - 0.1, substrate[1] - 0.1, substrate[2] + 0.1, substrate[3] + 0.1, RING + 0.2)
    tie_ring(top, *substrate)
    label(top, METAL1, "VSS", substrate[0], middle - 0.5, substrate[0] + RING, middle + 0.5)

    # Group lines out on Metal3
    for net, x in risers.items():
        box(top, METAL3, x, substrate[1], x + TRACK_WIDTH, riser_top[net] + TRACK_WIDTH / 2 + 0.05)
        label(top, METAL3, net, x, substrate[1], x + TRACK_WIDTH, substrate[1] + 1.0)

    return library, roles


def main():
    library, roles = build()
    path = write(library, "trim_array")
    dummies = sum(role == "dummy" for role in roles.values())
    print(f"wrote {path}: {len(roles) - dummies} units, {dummies} dummies")


if __name__ == "__main__":
    main()
