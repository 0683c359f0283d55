.. =============================================================================
.. rules.rst : own layout rule script
.. =============================================================================

Layout rule script
==================

1. Description
--------------

layout/rules.py measures rule LU.b and the wide-metal spacing rules of the
SG13G2 layout rules on a drawn GDS, with the klayout module of $PYTHON_EXE.
The layer numbers are read from the kit's KLayout layer properties on every
run. It runs as a command bench without corners, and exits non-zero when the
GDS is missing or unreadable, when the top cell is missing or on any error.
The bench runs it as follows::

    $PYTHON_EXE layout/rules.py build/gds/trim_array.gds trim_array

2. Figures
----------

The script prints the figures below as ``name = number``.

======================== =====================================================
Figure                   Meaning
======================== =====================================================
lub_shapes               N+ areas outside an N-well
lub_ties                 substrate ties
lub_violations           N+ areas with any part beyond 20 um of a tie
LAYER_space_shapes       lines on LAYER wider than its first tier's width
LAYER_space_violations   gaps on LAYER below a tier's space
metal_space_shapes       sum of the LAYER_space_shapes
metal_space_violations   sum of the LAYER_space_violations
======================== =====================================================

A rule with no shape to measure prints its shapes as 0 and a line saying that
nothing was measured, and its violations figure is left out, so a row on it
fails instead of passing. The trim array is PMOS only, so LU.b has nothing to
measure there and is measured on the routed SAR.

3. Derived layers
-----------------

N+ and the tie follow the kit's KLayout DRC deck. N+ is Activ not covered by
pSD or nSD:block, so bare Activ counts. A substrate tie is Activ under pSD.
Both lie in PWell, which is everything outside NWell and PWell:block, and a
tie must also carry a contact.

4. Spacing tiers
----------------

Each tier applies beside a line wider than its width, over a parallel run
longer than its run.

============ =========== ========= =========
Layer        Width (um)  Run (um)  Space (um)
============ =========== ========= =========
Metal1       0.30        1         0.22
Metal2 to 5  0.39        1         0.24
Metal1 to 5  10          10        0.60
TopMetal2    5           50        5
============ =========== ========= =========

TopMetal2 inside IND is not checked, as in the kit's deck.

5. Differences from the kit's deck
----------------------------------

The kit's LU.b flags an N+ area only when no part of it lies within 20 um of a
tie, and takes a tie without a contact. The script flags an area of which any
part lies farther, and needs the contact.

The kit's wide-metal checks keep shielding on, and the wide line's own copy in
the layer then hides the gap between two wide lines. The kit's deck was run on
its Metal1 table alone on a layout with two 0.5 um lines 0.21 um apart, two
10.5 um plates 0.59 um apart and a plate 0.59 um from a 0.2 um line. It
reported the last gap only (one M1.f marker), and the script reports all
three. Mn.e, Mn.f and TM2.bR are written the same way in the deck but were not
run.
