#!/usr/bin/env python3
# ==============================================================================
# comparator_core.py : mirrored StrongARM core with cross-coupled input quad
# ==============================================================================

import gdstk

from kit import (ACTIV, CONT, CUT, CUT_INSET, CUT_PITCH, DIFFUSION, ENDCAP, GATPOLY, METAL1, METAL2, METAL3,
                 METAL4, NWELL, PSD, RING, VIA, VIA1, VIA2, VIA3, box, cut, frame, label, tie_ring, write)

# ------------------------------------------------------------------------------
# Device rules
# ------------------------------------------------------------------------------
# Every gate runs along x, so channel widths lie along x with the diffusion
# rows above and below. The gate contact sits in a head beyond the active
# area, far enough out that its pad clears the diffusion straps.

SHARED     = 0.38         # Cnt.f + Cnt.a + Cnt.f
HEAD_CUT   = 0.30         # gate contact centre beyond the active edge
HEAD_END   = 0.45
HEAD_WIDTH = 0.30         # poly under a gate contact
STRAP      = 0.22
PAD        = (0.26, 0.36) # gate pad, above M1.d
WIRE       = 0.20

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# x = 0 is the axis. The left side carries dp and OUTP, the right side dn and
# OUTN, and each side is drawn by one routine with x mirrored. The pair and the
# kick devices share their gates, A (INP) over B (INN) in the left columns and
# B over A in the right columns.

PAIR       = (1.2, 7.2)   # pair column, distance from the axis
KICK       = (7.6, 8.8)
PAIR_ROWS  = [DIFFUSION, 2.0, SHARED, 2.0, DIFFUSION]
DUMMY_ROWS = [DIFFUSION, 0.5, DIFFUSION]
LATCH      = (2.1, 4.1)
LATCH_ROWS = [DIFFUSION, 0.5, DIFFUSION]
RESET_ROWS = [DIFFUSION, 0.13, DIFFUSION]
RESET_DRAIN, RESET_OUT = (0.3, 0.8), (1.05, 1.55)
TAIL_HALF  = 0.25

QUAD_Y         = 0.0
TOP_DUMMY_Y    = 5.36
BOTTOM_DUMMY_Y = -1.48
TAIL_Y         = -1.11
LATCH_Y        = 6.9
PMOS_Y         = 12.9

DRAIN_TRACK  = 0.5        # dp and dn risers
OUT_TRACK    = 3.1        # latch drain risers
GATE_TRACK   = LATCH[1] + HEAD_CUT
CLOCK_TRACK  = 8.2
INPUT_TRACKS = (9.7, 10.3)  # lower and upper gate of the quad
INPUT_Y      = (-2.8, -2.2)
CROSS_Y      = (3.15, 3.7, 4.25)  # drain crossover: jog, bridge, jog
LATCH_TRACKS = (9.0, 9.5, 10.0, 10.5)  # latch crossovers B and A, low and high
CLOCK_Y      = PMOS_Y + 2.8

WELL_RING      = (-5.6, PMOS_Y - 1.16, 5.6, PMOS_Y + 2.2)
WELL_OVER      = 0.24     # NW.e
SUBSTRATE_RING = (-11.8, -3.8, 11.8, PMOS_Y + 3.8)


def centres(start, end, pitch=CUT_PITCH):
    """Contact centres spread evenly between two edges, at least Cnt.c inside."""
    span = end - start - 2 * CUT_INSET
    count = max(1, int((span - CUT) / pitch + 1e-6) + 1)
    middle = (start + end) / 2
    return [middle + (index - (count - 1) / 2) * pitch for index in range(count)]


# ------------------------------------------------------------------------------
# One side of the axis
# ------------------------------------------------------------------------------

class Side:
    """Draws at distance u from the axis on the side given by sign."""

    def __init__(self, cell, sign):
        self.cell, self.sign = cell, sign

    def box(self, layer, u0, y0, u1, y1):
        box(self.cell, layer, self.sign * u0, y0, self.sign * u1, y1)

    def cut(self, layer, u, y, size):
        cut(self.cell, layer, self.sign * u, y, size)

    def via(self, layer, u, y):
        self.cut(layer, u, y, VIA)

    def wire(self, layer, u0, y0, u1, y1, width=WIRE):
        """A wire between two points on one line, with endcaps over the vias."""
        reach = VIA / 2 + 0.05
        if y0 == y1:
            self.box(layer, min(u0, u1) - reach, y0 - width / 2, max(u0, u1) + reach, y0 + width / 2)
        else:
            self.box(layer, u0 - width / 2, min(y0, y1) - reach, u0 + width / 2, max(y0, y1) + reach)

    def active(self, u0, u1, y0, rows):
        """Active area with diffusion and gate rows; returns the strap and gate rows."""
        self.box(ACTIV, u0, y0, u1, y0 + sum(rows))
        strap_rows, gate_rows, y = [], [], y0
        for index, height in enumerate(rows):
            if index % 2:
                gate_rows.append((y, y + height))
            else:
                centre = y + height / 2 if 0 < index < len(rows) - 1 else (
                    y + 0.15 if index == 0 else y + height - 0.15)
                strap_rows.append(centre)
                cuts = centres(u0, u1)
                for u in cuts:
                    self.cut(CONT, u, centre, CUT)
                self.box(METAL1, cuts[0] - CUT / 2 - 0.05, centre - STRAP / 2,
                         cuts[-1] + CUT / 2 + 0.05, centre + STRAP / 2)
            y += height
        return strap_rows, gate_rows

    def gate(self, u0, u1, rows, head=None):
        """Gate poly from u0 to u1 on a row; a head at u1 takes a contact at head."""
        y0, y1 = rows
        self.box(GATPOLY, u0, y0, u1, y1)
        if head is None:
            return
        centre = (y0 + y1) / 2
        if y1 - y0 < HEAD_WIDTH:
            self.box(GATPOLY, head - HEAD_CUT + 0.07, centre - HEAD_WIDTH / 2, u1, centre + HEAD_WIDTH / 2)
            cuts = [centre]
        else:
            cuts = centres(y0, y1)
        for y in cuts:
            self.cut(CONT, head, y, CUT)
        low = min(cuts[0] - CUT / 2 - 0.05, centre - PAD[1] / 2)
        high = max(cuts[-1] + CUT / 2 + 0.05, centre + PAD[1] / 2)
        self.box(METAL1, head - PAD[0] / 2, low, head + PAD[0] / 2, high)


def draw_side(cell, sign):
    side = Side(cell, sign)
    head = KICK[1] + HEAD_CUT

    # Input quad and kick devices
    # The pair's gates run on through the kick columns to their heads.
    straps, gates = side.active(*PAIR, QUAD_Y, PAIR_ROWS)
    side.active(*KICK, QUAD_Y, PAIR_ROWS)
    for rows in gates:
        side.gate(PAIR[0] - ENDCAP, KICK[1] + HEAD_END, rows, head)
    bottom, tail, top = straps
    pad_edge = DRAIN_TRACK - VIA / 2 - 0.05
    for y in (bottom, top):
        side.box(METAL1, pad_edge, y - STRAP / 2, PAIR[0] + 0.2, y + STRAP / 2)
        side.via(VIA1, DRAIN_TRACK, y)
    side.box(METAL1, 0, tail - STRAP / 2, PAIR[0] + 0.2, tail + STRAP / 2)

    # Kick devices on CLK
    for y in straps:
        side.via(VIA1, CLOCK_TRACK, y)

    # Input gates out to their risers
    lower, upper = gates
    for rows, track in zip((lower, upper), INPUT_TRACKS):
        centre = (rows[0] + rows[1]) / 2
        side.box(METAL1, head, centre - 0.13, track + VIA / 2 + 0.05, centre + 0.13)
        side.via(VIA1, track, centre)
    low_y, up_y = INPUT_Y
    side.wire(METAL2, INPUT_TRACKS[0], sum(lower) / 2, INPUT_TRACKS[0], low_y)
    side.wire(METAL2, INPUT_TRACKS[1], sum(upper) / 2, INPUT_TRACKS[1], low_y)

    # Edge dummies above and below the quad, every terminal on VSS
    for y0 in (TOP_DUMMY_Y, BOTTOM_DUMMY_Y):
        dummy_straps, (rows,) = side.active(*PAIR, y0, DUMMY_ROWS)
        dummy_head = PAIR[1] + HEAD_CUT
        side.gate(PAIR[0] - ENDCAP, PAIR[1] + HEAD_END, rows, dummy_head)
        for y in dummy_straps:
            side.box(METAL1, PAIR[1] - 0.5, y - STRAP / 2, dummy_head, y + STRAP / 2)
        side.box(METAL1, dummy_head - PAD[0] / 2, dummy_straps[0] - STRAP / 2,
                 dummy_head + PAD[0] / 2, dummy_straps[1] + STRAP / 2)
        centre = sum(rows) / 2
        side.box(METAL1, dummy_head, centre - 0.13, -SUBSTRATE_RING[0] - RING / 2, centre + 0.13)

    # Latch NMOS, source on dp and drain on OUTP
    (source, drain), (rows,) = side.active(*LATCH, LATCH_Y, LATCH_ROWS)
    side.gate(LATCH[0] - ENDCAP, LATCH[1] + HEAD_END, rows, GATE_TRACK)
    nmos_gate = sum(rows) / 2
    side.box(METAL1, pad_edge, source - STRAP / 2, LATCH[0] + 0.2, source + STRAP / 2)
    side.via(VIA1, DRAIN_TRACK, source)
    side.via(VIA1, OUT_TRACK, drain)
    side.via(VIA1, GATE_TRACK, nmos_gate)
    nmos_drain = drain

    # Latch PMOS and resets, sources on the ring
    (drain, source), (rows,) = side.active(*LATCH, PMOS_Y, LATCH_ROWS)
    side.gate(LATCH[0] - ENDCAP, LATCH[1] + HEAD_END, rows, GATE_TRACK)
    pmos_gate = sum(rows) / 2
    side.via(VIA1, OUT_TRACK, drain)
    side.via(VIA1, GATE_TRACK, pmos_gate)
    ring_low = WELL_RING[3] - RING
    side.box(METAL1, OUT_TRACK - 0.13, source, OUT_TRACK + 0.13, ring_low)
    for span in (RESET_DRAIN, RESET_OUT):
        (_, reset_source), _ = side.active(*span, PMOS_Y, RESET_ROWS)
        middle = sum(span) / 2
        side.box(METAL1, middle - 0.13, reset_source, middle + 0.13, ring_low)
    side.box(METAL1, pad_edge, drain - STRAP / 2, RESET_DRAIN[1], drain + STRAP / 2)
    side.via(VIA1, DRAIN_TRACK, drain)
    side.box(METAL1, RESET_OUT[0] + 0.1, drain - STRAP / 2, LATCH[0] + 0.2, drain + STRAP / 2)

    # Risers: dp above the crossover, OUTP and the OUTN gates
    side.wire(METAL2, DRAIN_TRACK, CROSS_Y[2], DRAIN_TRACK, drain)
    side.wire(METAL2, OUT_TRACK, nmos_drain, OUT_TRACK, drain)
    side.wire(METAL2, GATE_TRACK, nmos_gate, GATE_TRACK, pmos_gate)

    # CLK riser over the kick column, from the tail gate to the bar
    side.wire(METAL2, CLOCK_TRACK, TAIL_Y + DIFFUSION + 0.065, CLOCK_TRACK, CLOCK_Y)

    return straps


# ------------------------------------------------------------------------------
# Shapes on the axis and the crossovers
# ------------------------------------------------------------------------------

def draw_axis(cell, straps):
    left, right = Side(cell, -1), Side(cell, 1)
    bottom, tail, top = straps

    # Tail switch, gate heads on both sides
    axis = Side(cell, 1)
    (source, drain), (rows,) = axis.active(-TAIL_HALF, TAIL_HALF, TAIL_Y, [DIFFUSION, 0.13, DIFFUSION])
    for side in (left, right):
        side.gate(0, TAIL_HALF + HEAD_END, rows, TAIL_HALF + HEAD_CUT)
        side.via(VIA1, TAIL_HALF + HEAD_CUT, sum(rows) / 2)
    clock_low = sum(rows) / 2
    box(cell, METAL2, -CLOCK_TRACK - 0.1, clock_low - WIRE / 2, CLOCK_TRACK + 0.1, clock_low + WIRE / 2)
    box(cell, METAL1, -0.11, drain, 0.11, tail)
    box(cell, METAL1, -0.11, SUBSTRATE_RING[1] + RING / 2, 0.11, source)

    # Drain crossover in the gap
    # dn crosses on a Metal3 bridge while dp jogs over the axis on Metal2, and
    # both drains have the same length of wire.
    jog_low, bridge, jog_high = CROSS_Y
    right.wire(METAL2, DRAIN_TRACK, bottom, DRAIN_TRACK, jog_low)
    right.box(METAL2, -0.1, jog_low - WIRE / 2, DRAIN_TRACK + WIRE / 2, jog_low + WIRE / 2)
    box(cell, METAL2, -0.1, jog_low - WIRE / 2, 0.1, jog_high + WIRE / 2)
    left.box(METAL2, -0.1, jog_high - WIRE / 2, DRAIN_TRACK + WIRE / 2, jog_high + WIRE / 2)
    left.wire(METAL2, DRAIN_TRACK, bottom, DRAIN_TRACK, bridge)
    for side in (left, right):
        side.via(VIA2, DRAIN_TRACK, bridge)
    right.wire(METAL2, DRAIN_TRACK, bridge, DRAIN_TRACK, top)
    box(cell, METAL3, -DRAIN_TRACK - 0.145, bridge - WIRE / 2, DRAIN_TRACK + 0.145, bridge + WIRE / 2)

    # Latch crossovers between the rows
    # OUTP crosses on Metal3 under OUTN in A and on Metal4 over OUTN in B, so
    # each latch node has the same wire on either layer. OUTP is drawn on the
    # left and OUTN as its mirror on the right, with the layers exchanged.
    low_b, high_b, low_a, high_a = LATCH_TRACKS
    for home, layer_a, layer_b in ((left, METAL3, METAL4), (right, METAL4, METAL3)):
        away = right if home is left else left
        home.wire(layer_a, OUT_TRACK, high_a, 0, high_a)
        away.wire(layer_a, 0, low_a, GATE_TRACK, low_a)
        box(cell, layer_a, -0.1, low_a - WIRE / 2, 0.1, high_a + WIRE / 2)
        home.wire(layer_b, OUT_TRACK, high_b, 0, high_b)
        away.wire(layer_b, 0, low_b, GATE_TRACK, low_b)
        box(cell, layer_b, -0.1, low_b - WIRE / 2, 0.1, high_b + WIRE / 2)

    # Connections to the drain and gate risers
    # Each node takes one Metal3 and one Metal4 stub and one via of each kind
    # at either end.
    left.via(VIA2, OUT_TRACK, high_a)
    left.wire(METAL3, OUT_TRACK, high_b, OUT_TRACK, high_a)
    left.via(VIA3, OUT_TRACK, high_b)
    right.via(VIA2, GATE_TRACK, low_a)
    right.via(VIA3, GATE_TRACK, low_a)
    right.wire(METAL4, GATE_TRACK, low_b, GATE_TRACK, low_a)
    right.via(VIA2, OUT_TRACK, high_b)
    right.via(VIA3, OUT_TRACK, high_b)
    right.wire(METAL4, OUT_TRACK, high_b, OUT_TRACK, high_a)
    left.via(VIA2, GATE_TRACK, low_b)
    left.wire(METAL3, GATE_TRACK, low_b, GATE_TRACK, low_a)
    left.via(VIA3, GATE_TRACK, low_a)

    # Resets on one CLK gate across the axis, contacted on the axis
    reset_rows = (PMOS_Y + DIFFUSION, PMOS_Y + DIFFUSION + 0.13)
    centre = sum(reset_rows) / 2
    box(cell, GATPOLY, -RESET_OUT[1] - ENDCAP, reset_rows[0], RESET_OUT[1] + ENDCAP, reset_rows[1])
    box(cell, GATPOLY, -HEAD_WIDTH / 2, centre - HEAD_WIDTH / 2, HEAD_WIDTH / 2, centre + HEAD_WIDTH / 2)
    cut(cell, CONT, 0, centre, CUT)
    riser = PMOS_Y + 1.2
    box(cell, METAL1, -PAD[0] / 2, centre - PAD[1] / 2, PAD[0] / 2, centre + PAD[1] / 2)
    box(cell, METAL1, -0.08, centre, 0.08, riser)
    box(cell, METAL1, -0.105, riser - 0.145, 0.105, riser + 0.145)
    cut(cell, VIA1, 0, riser, VIA)
    box(cell, METAL2, -0.1, riser - 0.145, 0.1, CLOCK_Y)
    box(cell, METAL2, -CLOCK_TRACK - 0.1, CLOCK_Y - WIRE / 2, CLOCK_TRACK + 0.1, CLOCK_Y + WIRE / 2)

    # Input crossover below the tail
    # The inputs see their pins' 2 pF, so this crossing is not balanced.
    low_y, up_y = INPUT_Y
    inner, outer = INPUT_TRACKS
    box(cell, METAL3, -outer - 0.145, up_y - WIRE / 2, inner + 0.145, up_y + WIRE / 2)
    box(cell, METAL3, -inner - 0.145, low_y - WIRE / 2, outer + 0.145, low_y + WIRE / 2)
    for side in (left, right):
        side.via(VIA2, outer, up_y if side is left else low_y)
        side.via(VIA2, inner, low_y if side is left else up_y)


# ------------------------------------------------------------------------------
# Wells, ties and ports
# ------------------------------------------------------------------------------

def draw_wells(cell):
    x0, y0, x1, y1 = WELL_RING
    box(cell, NWELL, x0 - WELL_OVER, y0 - WELL_OVER, x1 + WELL_OVER, y1 + WELL_OVER)
    tie_ring(cell, *WELL_RING)
    box(cell, PSD, -GATE_TRACK - 0.2, PMOS_Y - 0.18, GATE_TRACK + 0.2, PMOS_Y + sum(LATCH_ROWS) + 0.18)

    frame(cell, PSD, *(value + offset for value, offset in zip(SUBSTRATE_RING, (-0.1, -0.1, 0.1, 0.1))),
          RING + 0.2)
    tie_ring(cell, *SUBSTRATE_RING)


def draw_ports(cell):
    x0, y0, x1, y1 = WELL_RING
    label(cell, METAL1, "VDDA", x1 - RING, y0 + RING, x1, y0 + RING + 1.0)
    x0, y0, x1, y1 = SUBSTRATE_RING
    label(cell, METAL1, "VSS", x0, -0.5, x0 + RING, 0.5)
    inner, outer = INPUT_TRACKS
    label(cell, METAL2, "INP", -outer - 0.1, 0.0, -outer + 0.1, 1.0)
    label(cell, METAL2, "INN", outer - 0.1, 0.0, outer + 0.1, 1.0)
    label(cell, METAL2, "CLK", -1.0, CLOCK_Y - 0.1, 1.0, CLOCK_Y + 0.1)
    label(cell, METAL2, "OUTP", -OUT_TRACK - 0.1, 8.0, -OUT_TRACK + 0.1, 8.4)
    label(cell, METAL2, "OUTN", OUT_TRACK - 0.1, 8.0, OUT_TRACK + 0.1, 8.4)


def build():
    library = gdstk.Library("comparator_core", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("comparator_core")
    library.add(top)
    straps = draw_side(top, -1)
    draw_side(top, 1)
    draw_axis(top, straps)
    draw_wells(top)
    draw_ports(top)
    return library


def main():
    library = build()
    path = write(library, "comparator_core")
    (x0, y0), (x1, y1) = library.cells[0].bounding_box()
    print(f"wrote {path}: {x1 - x0:.2f} um x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
