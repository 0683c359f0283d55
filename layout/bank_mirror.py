#!/usr/bin/env python3
# ==============================================================================
# bank_mirror.py : common-centroid unit and cascode arrays of the bank
# ==============================================================================

import gdstk

from kit import (ACTIV, CONT, CUT, CUT_PITCH, DIFFUSION, ENDCAP, GATPOLY, HEAD, METAL1, METAL2, NWELL, PSD, RING,
                 box, cut, cut_row, frame, label, snap, tie_ring, via1, write)

# ------------------------------------------------------------------------------
# Finger
# ------------------------------------------------------------------------------
# The gate runs along x with the source below and the drain above. The
# poly reaches past the channel on the right, where its contact sits at
# the height of the gate line that it joins.

GATE_CUT    = HEAD - 0.15
PAD_HALF    = 0.13        # half a source or drain pad
PAD_Y       = DIFFUSION - 0.15
SPACE_X     = 0.8         # from one finger's Activ to the next

# ------------------------------------------------------------------------------
# Arrays
# ------------------------------------------------------------------------------

MARGIN      = 0.6         # content to the inner edge of a tie ring
TIE_GAP     = 0.5         # finger Activ to the tie Activ of a strap
TIE         = 0.4
STRAP_GAP   = 2 * TIE_GAP + TIE
TRACK_WIDTH = 0.3         # Metal2
LINE_WIDTH  = 0.26        # Metal1 gate lines
PITCH       = 0.6         # risers and drain tracks
RISER_GAP   = 0.8
CASCODE_GAP = 1.2
WELL_OVER   = 0.5         # NWell past the well tie ring
WELL_SPACE  = 1.0         # NWell to the substrate ties

# The lower unit row is listed from left to right. The upper row is the lower
# one turned about the array's centre, so every unit's centroid is that
# centre, and the finger widths along a row must read the same both ways. A
# unit's gate line and drain track follow its place in the units list.

NMOS = {
    "name":       "n",
    "pmos":       False,
    "dummy":      (6.6, 11.33),
    "line_pitch": 0.8,
    # unit, gate, finger width, length
    "units":      [("IN", "GNIN", 13.5, 6.5), ("IN2", "GNIN2", 13.5, 6.5), ("CP", "GNCP", 6.6, 11.33),
                   ("S0", "GNS0", 6.6, 11.33), ("S1", "GNS1", 6.6, 11.33),
                   ("S2", "GNS2", 6.6, 11.33), ("S3", "GNS3", 6.6, 11.33)],
    "lower":      ["S2", "S0", "CP", "S1", "S3", "S3", "S1", "CP", "S0", "S2", "IN", "IN2",
                   "S1", "S3", "S2", "CP", "S0", "S0", "CP", "S2", "S3", "S1"],
    # unit, width, length, fingers, gate, drain, side, order from the channel
    "cascodes":   [("IN",  5.08,  1.0, 2, "CN",    "DIN",   "up",   0),
                   ("CP",  10.16, 2.0, 2, "CN",    "DCP",   "up",   1),
                   ("S3",  10.16, 2.0, 2, "CNS3",  "ISNK3", "up",   2),
                   ("S0",  10.16, 2.0, 2, "CNS0",  "ISNK0", "down", 0),
                   ("S1",  10.16, 2.0, 2, "CNS1",  "ISNK1", "down", 1),
                   ("S2",  10.16, 2.0, 2, "CNS2",  "ISNK2", "down", 2),
                   ("IN2", 5.08,  1.0, 2, "CN",    "DIN",   "down", 3)],
}

PMOS = {
    "name":       "p",
    "pmos":       True,
    "dummy":      (5.44, 4.0),
    "line_pitch": 0.5,
    "units":      [("IN", "GPIN", 5.44, 4.0), ("S0", "GPS0", 5.44, 4.0),
                   ("S1", "GPS1", 5.44, 4.0), ("CAL", "GPCAL", 5.44, 4.0)],
    "lower":      ["S1", "IN", "CAL", "S0", "S0", "CAL", "IN", "S1",
                   "S1", "IN", "CAL", "S0", "S0", "CAL", "IN", "S1"],
    "cascodes":   [("IN",  6.0,   1.0, 4, "CP",    "DPIN",  "up",   0),
                   ("S0",  6.0,   1.0, 4, "CPS0",  "ISRC0", "up",   1),
                   ("S1",  6.0,   1.0, 4, "CPS1",  "ISRC1", "down", 0),
                   ("CAL", 6.0,   1.0, 4, "CPCAL", "DCAL",  "down", 1)],
}


def ring(cell, x0, y0, x1, y1, substrate):
    """A tie ring of width RING around the inner box, with its contacts."""
    x0, y0, x1, y1 = x0 - RING, y0 - RING, x1 + RING, y1 + RING
    tie_ring(cell, x0, y0, x1, y1)
    if substrate:
        frame(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1, RING + 0.2)


def tie_strip(cell, x0, x1, y0, substrate):
    """A contacted tie strip of height TIE from y0 upwards."""
    box(cell, ACTIV, x0, y0, x1, y0 + TIE)
    if substrate:
        box(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + TIE + 0.1)
    cut_row(cell, x0, x1, y0 + TIE / 2)


def contacts(width):
    count = int((width - 0.14 + 0.18) / CUT_PITCH + 1e-6)
    start = width / 2 - (count - 1) * CUT_PITCH / 2
    return [start + index * CUT_PITCH for index in range(count)]


def pad_span(width):
    cuts = contacts(width)
    return cuts[0] - PAD_HALF, cuts[-1] + PAD_HALF


def finger_cell(name, width, length):
    cell = gdstk.Cell(name)
    box(cell, ACTIV, 0, -DIFFUSION, width, length + DIFFUSION)
    box(cell, GATPOLY, -ENDCAP, 0, width + HEAD, length)
    left, right = pad_span(width)
    for y in (-PAD_Y, length + PAD_Y):
        for x in contacts(width):
            cut(cell, CONT, x, y, CUT)
        box(cell, METAL1, left, y - PAD_HALF, right, y + PAD_HALF)
    return cell


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A flipped row has its source above and its drain below. Local y is that of
# the finger cell.

class Row:
    def __init__(self, origin, flip, length):
        self.origin, self.flip, self.length = origin, flip, length

    def y(self, local):
        return self.origin - local if self.flip else self.origin + local


def place(top, cell, x, row):
    top.add(gdstk.Reference(cell, (snap(x), snap(row.origin)), x_reflection=row.flip))


def tie_dummy(top, x, row, width, tie_drain):
    """Gate and, where asked, drain of a dummy onto its source pad."""
    cut(top, CONT, x + width + GATE_CUT, row.y(0.15), CUT)
    box(top, METAL1, x + width - 0.5, row.y(-PAD_Y - PAD_HALF), x + width + HEAD - 0.02, row.y(0.28))
    if tie_drain:
        middle = x + width / 2
        via1(top, middle, row.y(-PAD_Y))
        via1(top, middle, row.y(row.length + PAD_Y))
        box(top, METAL2, middle - 0.15, row.y(-PAD_Y - 0.15), middle + 0.15, row.y(row.length + PAD_Y + 0.15))


# ------------------------------------------------------------------------------
# Assignment of fingers to units
# ------------------------------------------------------------------------------

def finger_size(spec, unit):
    return next((width, length) for name, _, width, length in spec["units"] if name == unit)


def assignment(spec):
    lower = spec["lower"]
    upper = lower[::-1]
    widths = [finger_size(spec, unit)[0] for unit in lower]
    assert widths == widths[::-1], "the finger widths of a row are not symmetric"
    centre = (len(lower) - 1) / 2
    for unit, *_ in spec["units"]:
        places = [column - centre for column, name in enumerate(lower) if name == unit]
        places += [column - centre for column, name in enumerate(upper) if name == unit]
        assert places and sum(places) == 0, f"unit {unit} is off the centre"
    return lower, upper


def cell_for(library, spec, width, length):
    name = f"{spec['name']}_finger_{width:g}_{length:g}".replace(".", "p")
    cell = next((c for c in library.cells if c.name == name), None)
    if cell is None:
        cell = finger_cell(name, width, length)
        library.add(cell)
    return cell


# ------------------------------------------------------------------------------
# Unit array with its cascodes
# ------------------------------------------------------------------------------
# From the bottom: dummy row, tie strap, unit row, drain channel, unit row,
# tie strap, dummy row. Every finger's source lies on its tie strap, so a
# shorter unit leaves a gap towards the channel, and the gate lines run low
# enough to pass under its drain stub. The gate lines leave on the left, the
# drain tracks on the right to the cascodes, which stand in a column. The
# cascodes nearest the channel take the risers nearest the column, so no
# riser crosses another cascode's source strap.

def draw_array(library, top, spec, x0, y0):
    pmos = spec["pmos"]
    dummy_width, length = spec["dummy"]
    lower, upper = assignment(spec)
    row_units = [None] + lower + [None]
    widths = [dummy_width] + [finger_size(spec, unit)[0] for unit in lower] + [dummy_width]
    columns = len(row_units)
    gates = {unit: gate for unit, gate, *_ in spec["units"]}
    line_count = len(spec["units"])
    shortest = min(unit_length for *_, unit_length in spec["units"])
    assert max(unit_length for *_, unit_length in spec["units"]) == length, "no unit fills the row"

    # Gate lines within the shortest gate, at the same local height in both rows
    lines = {unit: shortest / 2 + (index - (line_count - 1) / 2) * spec["line_pitch"]
             for index, (unit, *_) in enumerate(spec["units"])}
    assert min(lines.values()) > 0.45 and max(lines.values()) < shortest - 0.45, "too many gate lines"
    risers = {unit: x0 + MARGIN + TRACK_WIDTH / 2 + index * PITCH for index, (unit, *_) in enumerate(spec["units"])}
    array_x = x0 + MARGIN + line_count * PITCH + RISER_GAP + ENDCAP
    column_x = [array_x]
    for width in widths[:-1]:
        column_x.append(column_x[-1] + width + SPACE_X)
    array_end = column_x[-1] + widths[-1] + HEAD

    # Rows
    rows = [Row(y0 + MARGIN + DIFFUSION, False, length)]
    rows.append(Row(rows[0].origin + length + 2 * DIFFUSION + STRAP_GAP, False, length))
    channel_low = rows[1].y(length + PAD_Y + PAD_HALF)
    tracks_y = [channel_low + 0.5 + TRACK_WIDTH / 2 + index * PITCH for index in range(line_count)]
    channel_high = tracks_y[-1] + TRACK_WIDTH / 2 + 0.5
    rows.append(Row(channel_high + PAD_HALF + PAD_Y + length, True, length))
    rows.append(Row(rows[2].origin + length + 2 * DIFFUSION + STRAP_GAP, True, length))
    y1 = rows[3].origin + DIFFUSION + MARGIN

    # Fingers, dummies at the full row length
    for index, row in enumerate(rows):
        for column, x in enumerate(column_x):
            unit = None
            if index in (1, 2) and 0 < column < columns - 1:
                unit = (lower if index == 1 else upper)[column - 1]
            if unit is None:
                place(top, cell_for(library, spec, widths[column], length), x, row)
                tie_dummy(top, x, row, widths[column], tie_drain=index in (1, 2))
                continue
            width, unit_length = finger_size(spec, unit)
            place(top, cell_for(library, spec, width, unit_length), x, row)
            cut(top, CONT, x + width + GATE_CUT, row.y(lines[unit]), CUT)

    # Drain tracks, lower half to the cascodes below and upper half above
    half = line_count // 2
    track_of = {}
    for unit, _, _, _, _, _, side, order in spec["cascodes"]:
        track_of[unit] = half + order if side == "up" else half - 1 - order
    for index, row in ((1, rows[1]), (2, rows[2])):
        for column in range(1, columns - 1):
            unit = (lower if index == 1 else upper)[column - 1]
            width, unit_length = finger_size(spec, unit)
            stub = (0.45, 0.75) if index == 1 else (width - 0.75, width - 0.45)
            x = column_x[column]
            y = tracks_y[track_of[unit]]
            top_y = y + 0.15 if index == 1 else y - 0.15
            box(top, METAL1, x + stub[0], row.y(unit_length + PAD_Y), x + stub[1], top_y)
            via1(top, x + sum(stub) / 2, y)

    # Gate lines and risers
    for unit, gate in gates.items():
        x = risers[unit]
        for row in (rows[1], rows[2]):
            y = row.y(lines[unit])
            box(top, METAL1, x - 0.15, y - LINE_WIDTH / 2, column_x[-2] + widths[-2] + HEAD + 0.05, y + LINE_WIDTH / 2)
            via1(top, x, y)
        low, high = rows[1].y(lines[unit]), rows[2].y(lines[unit])
        box(top, METAL2, x - TRACK_WIDTH / 2, low - 0.15, x + TRACK_WIDTH / 2, high + 0.15)
        middle = (low + high) / 2
        label(top, METAL2, gate, x - TRACK_WIDTH / 2, middle - 0.5, x + TRACK_WIDTH / 2, middle + 0.5)

    # Tie straps and the outer rows onto the ring
    for row in (rows[0], rows[2]):
        bottom = max(row.y(length + DIFFUSION), row.y(-DIFFUSION))
        tie_strip(top, array_x - 0.5, array_end, bottom + TIE_GAP, substrate=not pmos)
        box(top, METAL1, x0, bottom - PAD_Y - PAD_HALF, array_end, bottom + STRAP_GAP + PAD_Y + PAD_HALF)
    box(top, METAL1, x0, y0, array_end, rows[0].y(-PAD_Y + PAD_HALF))
    box(top, METAL1, x0, rows[3].y(-PAD_Y + PAD_HALF), array_end, y1)
    if pmos:
        for row in rows:
            box(top, PSD, array_x - 0.3, row.y(-DIFFUSION - 0.2), array_end + 0.2, row.y(length + DIFFUSION + 0.2))

    # Cascodes
    groups = sorted(spec["cascodes"], key=lambda item: (item[6], item[7]))
    slots = max(order for *_, order in spec["cascodes"]) + 1
    slot_x = [array_end + RISER_GAP + TRACK_WIDTH / 2 + (slots - 1 - order) * PITCH for order in range(slots)]
    cascode_x = slot_x[0] + TRACK_WIDTH / 2 + RISER_GAP + ENDCAP
    cascode_end = max(cascode_x + fingers * (cascode_width + SPACE_X) - SPACE_X + HEAD
                      for _, cascode_width, _, fingers, *_ in spec["cascodes"])
    jumper_x = cascode_end + 0.5
    label_end = jumper_x + 2.0
    x1 = label_end + MARGIN

    above = tracks_y[-1] + TRACK_WIDTH / 2 + 1.0 + DIFFUSION
    below = tracks_y[0] - TRACK_WIDTH / 2 - 1.0 - DIFFUSION
    gate_lines = {}
    drain_lines = {}
    for unit, cascode_width, cascode_length, fingers, gate, drain, side, order in groups:
        if side == "up":
            origin = above
            above += cascode_length + 2 * DIFFUSION + CASCODE_GAP
        else:
            origin = below - cascode_length
            below -= cascode_length + 2 * DIFFUSION + CASCODE_GAP
        row = Row(origin, False, cascode_length)
        cell = cell_for(library, spec, cascode_width, cascode_length)
        left, right = pad_span(cascode_width)
        for finger in range(fingers):
            x = cascode_x + finger * (cascode_width + SPACE_X)
            place(top, cell, x, row)
            cut(top, CONT, x + cascode_width + GATE_CUT, row.y(cascode_length / 2), CUT)
        last = cascode_x + (fingers - 1) * (cascode_width + SPACE_X)

        # Source strap to the riser
        riser = slot_x[order]
        source_y = row.y(-PAD_Y)
        box(top, METAL1, riser - TRACK_WIDTH / 2, source_y - PAD_HALF, last + right, source_y + PAD_HALF)
        track = tracks_y[track_of[unit]]
        if side == "up":
            box(top, METAL1, riser - TRACK_WIDTH / 2, track - 0.15, riser + TRACK_WIDTH / 2, source_y + PAD_HALF)
        else:
            box(top, METAL1, riser - TRACK_WIDTH / 2, source_y - PAD_HALF, riser + TRACK_WIDTH / 2, track + 0.15)
        via1(top, riser, track)
        box(top, METAL2, column_x[1] + 0.25, track - TRACK_WIDTH / 2, riser + 0.15, track + TRACK_WIDTH / 2)

        # Drain strap and gate line out to the labels
        drain_y = row.y(cascode_length + PAD_Y)
        box(top, METAL1, cascode_x + left, drain_y - PAD_HALF, label_end, drain_y + PAD_HALF)
        drain_lines.setdefault(drain, []).append(drain_y)
        gate_y = row.y(cascode_length / 2)
        box(top, METAL1, cascode_x, gate_y - LINE_WIDTH / 2, label_end, gate_y + LINE_WIDTH / 2)
        gate_lines.setdefault(gate, []).append(gate_y)
        if pmos:
            box(top, PSD, cascode_x - 0.3, row.y(-DIFFUSION - 0.2), cascode_end + 0.2,
                row.y(cascode_length + DIFFUSION + 0.2))

    # Cascode gates that share a port
    for gate, heights in gate_lines.items():
        if len(heights) > 1:
            for y in heights:
                via1(top, jumper_x, y)
            box(top, METAL2, jumper_x - TRACK_WIDTH / 2, min(heights) - 0.15, jumper_x + TRACK_WIDTH / 2,
                max(heights) + 0.15)
        y = heights[0]
        label(top, METAL1, gate, label_end - 1.0, y - LINE_WIDTH / 2, label_end, y + LINE_WIDTH / 2)

    # Cascode drains that share a port, the input and range units on DIN
    for drain, heights in drain_lines.items():
        if len(heights) > 1:
            x = label_end - 0.4
            for y in heights:
                via1(top, x, y)
            box(top, METAL2, x - TRACK_WIDTH / 2, min(heights) - 0.15, x + TRACK_WIDTH / 2, max(heights) + 0.15)
        y = heights[0]
        label(top, METAL1, drain, label_end - 1.0, y - PAD_HALF, label_end, y + PAD_HALF)

    assert above < y1 - MARGIN and below > y0 + MARGIN, "the cascodes do not fit beside the array"
    return x1, y1


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build():
    library = gdstk.Library("bank_mirror", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("bank_mirror")
    library.add(top)

    # NMOS array on the substrate ring
    x0, y0 = 0.0, 0.0
    nmos_x1, nmos_y1 = draw_array(library, top, NMOS, x0, y0)

    # PMOS array in its own well above
    well_x0 = x0 + WELL_SPACE + WELL_OVER + RING
    well_y0 = nmos_y1 + RING + WELL_SPACE + WELL_OVER + RING
    pmos_x1, pmos_y1 = draw_array(library, top, PMOS, well_x0, well_y0)
    ring(top, well_x0, well_y0, pmos_x1, pmos_y1, substrate=False)
    box(top, NWELL, well_x0 - RING - WELL_OVER, well_y0 - RING - WELL_OVER,
        pmos_x1 + RING + WELL_OVER, pmos_y1 + RING + WELL_OVER)
    middle = (well_y0 + pmos_y1) / 2
    label(top, METAL1, "VDDA", well_x0 - RING, middle - 0.5, well_x0, middle + 0.5)

    # Substrate ring round the cell, with a strip between the arrays
    x1 = max(nmos_x1, pmos_x1 + RING + WELL_OVER + WELL_SPACE)
    y1 = pmos_y1 + RING + WELL_OVER + WELL_SPACE
    ring(top, x0, y0, x1, y1, substrate=True)
    tie_strip(top, x0, x1, nmos_y1 + (RING - TIE) / 2, substrate=True)
    box(top, METAL1, x0, nmos_y1, x1, nmos_y1 + RING)
    middle = nmos_y1 / 2
    label(top, METAL1, "VSS", x0 - RING, middle - 0.5, x0, middle + 0.5)

    return library, (x1 - x0 + 2 * RING, y1 - y0 + 2 * RING)


def main():
    library, (width, height) = build()
    print(f"wrote {write(library, 'bank_mirror')}: {width:.2f} um by {height:.2f} um")


if __name__ == "__main__":
    main()
