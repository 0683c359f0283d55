.. =============================================================================
.. rules.rst : own layout rule script
.. =============================================================================

Layout rule script
==================

1. Description
--------------

layout/rules.py measures rule LU.b and the wide-metal spacing rules of the
SG13G2 layout rules on drawn GDS files, with the klayout module of
$PYTHON_EXE. The layer numbers are read from the kit's KLayout layer
properties on every run. It runs as a command bench without corners, and
exits non-zero when a GDS is missing or unreadable, when a top cell is
missing or on any error. The bench measures every drawn layout of the
project, the trim array from ``make layout`` and the routed SAR from
``make flow``::

    $PYTHON_EXE layout/rules.py build/gds/trim_array.gds trim_array \
        build/flow/results/ihp-sg13g2/sar/base/6_final.gds sar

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
fails instead of passing.

With several layouts, each figure above is printed for every layout with the
name of its top cell in front (``sar_lub_violations``). The figures lub_shapes,
lub_ties, lub_violations, metal_space_shapes and metal_space_violations are
then totals over the layouts. A layout with nothing to measure for a rule is
left out of that rule's violations total and named in a line that is not a
figure. If no layout has anything to measure, the total is left out as well.
The trim array is PMOS only, so LU.b is counted on the routed SAR alone.

3. Derived layers
-----------------

N+ and the tie follow the kit's KLayout DRC deck. N+ is Activ not covered by
pSD or nSD:block, so bare Activ counts. A substrate tie is Activ under pSD.
Both lie in PWell, which is everything outside NWell and PWell:block, and a
tie must also carry a contact.

The kit's standard cells have no separate tap cell. Each of its 84 cells, fill
cells included, draws its substrate tie as a contacted strip of Activ under
pSD below its VSS rail, and the strips of abutted cells merge into one tie
along each rail.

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

5. Results
----------

The table below gives the figures of the rule bench (``signoff sim
signoff/selbias.toml rules``) on the trim array and on the routed SAR that
``make flow`` wrote from the flow configuration of this revision.

============ ========== ====== ============== =========== ===================
Layout       N+ areas   Ties   LU.b           Wide lines  Spacing violations
============ ========== ====== ============== =========== ===================
trim_array   0          1      not measured   4           0
sar          1371       11     0              474         0
Total        1371       12     0              478         0
============ ========== ====== ============== =========== ===================

In the SAR, 411 of the wide lines are Metal1 shapes inside the cells and 63
are the Metal5 landings of the power grid's via stacks. To confirm that the
cells' ties are found, the pSD of the routed SAR was removed above
y = 40 um in a copy of its GDS, and the script then reported 94 LU.b
violations.

6. Differences from the kit's deck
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
