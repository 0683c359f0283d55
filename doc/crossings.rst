.. =============================================================================
.. crossings.rst : block benches at the crossed corners
.. =============================================================================

Crossed corners
===============

1. Description
--------------

The sign-off corners pair slow transistors with cold, low supply and slow
passives, and fast transistors with hot, high supply and fast passives. The
specification allows every other pairing within its ranges, so the shortest
bench of each block was run once at four crossings with ``make crossings``
(``signoff run sweeps/crossings.toml``). The trim array is the extracted
layout, and every other block is the schematic. Every device is nominal, and
no mismatch sample was run at these corners.

The following table gives the crossings.

=================  ======= ======== ======= ==========
Corner             Process Temp     VDDA    Passives
=================  ======= ======== ======= ==========
slow_cold_high     ss      -20 C    1.32 V  wcs
fast_hot_low       ff      85 C     1.08 V  bcs
slow_bcs_hot       ss      85 C     1.32 V  bcs
fast_wcs_cold      ff      -20 C    1.08 V  wcs
=================  ======= ======== ======= ==========

2. Results
----------

The following table gives the range of each row over the four crossings, from
the run of ``make crossings`` on commit adc5822, on the schematic with the
extracted trim array.
The limits are those of the specification and of the project's own rows, and
the nominal comparator and copy-ratio limits are the shares of the accuracy
budget that the plan gives them.

=====================  ==================  ===================  ===========================
Row                    Limit               Range                Worst crossing
=====================  ==================  ===================  ===========================
ref_startup            at most 20 us       6.98 to 9.18 us      fast_hot_low
startup_off            at most 1%          0.010% to 0.14%      fast_hot_low
ref_loop_gain          at most 0.8         0.44 to 0.49         slow_bcs_hot
por_reset_after_drop   at least 3 us       4.77 to 10.1 us      slow_bcs_hot
por_delay              3 us to 10 us       2.47 to 8.55 us      fast_hot_low, missed
por_false_resets       0                   0                    none
comp_offset            within 3 mV         -0.11 to 0.32 mV     slow_cold_high
copy_ratio_sink        within 0.5%         -0.47% to -0.23%     slow_bcs_hot
copy_ratio_source      within 0.5%         -0.23% to -0.05%     slow_bcs_hot
half_lsb               0.4 to 0.6 step     0.54 to 0.59         fast_wcs_cold
top_code               at most 125         30.8 to 116.3        fast_wcs_cold
bottom_code            none                20.5 to 77.6         fast_hot_low
sink_knee              at least 0 V        62 to 154 mV         slow_bcs_hot
source_knee            at least 0 V        73 to 151 mV         slow_bcs_hot
array_settle           at most 350 ns      206 to 282 ns        fast_wcs_cold
pin_residual           at most 0.2 step    0.0001 to 0.13       fast_wcs_cold
=====================  ==================  ===================  ===========================

Every block works at every crossing. The reference starts and stays stable,
the POR resets on every ramp and never in sleep or on a supply step, the
comparator trips within 0.32 mV of VREF, and the codes needed stay inside the
DAC with the half-LSB unit at half a step.

3. Missed row
-------------

RSTN rises 2.47 us after the reference starts at fast_hot_low and 2.56 us at
slow_bcs_hot, against the project's window of 3 us to 10 us. Both crossings
are hot, where IPOR is largest, and at 1.08 V the timing node also starts
from a lower voltage. The delay spans 2.47 us to 8.55 us over the crossings,
a ratio of 3.5, while the window allows 3.3, so no size of the timing
capacitor meets both ends and the trigger's own spread must shrink first.
The miss leaves the calibration intact, because the synchroniser and the
eight settling cycles add 10 us after RSTN and the reference settles within
9.2 us at every crossing. The case is kept as a row of signoff/crossings.toml,
which CI runs, and stands in the pending list until it is mended.

4. Kept cases
-------------

signoff/crossings.toml runs in CI at the four crossings. It keeps the missed
POR row with the POR's drop row, the code needed at 48 kOhm (closest to the
DAC's top at the cold crossings) and the DAC settling rows (slowest at
fast_wcs_cold).
