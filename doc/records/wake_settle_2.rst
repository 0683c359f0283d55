.. =============================================================================
.. wake_settle_2.rst : wake attempt with a stronger start-up and a shorter timer
.. =============================================================================

Wake settling, attempt 2
========================

The cascode-bias feed of attempt 1 was kept (XMPN 8 DAC units, XMNB 1.2 um
by 16 um). The start-up's pull on VBP, XMS3, was drawn 1 um wide instead of
0.5 um, so VBP reaches its operating point sooner on wake, and the wake
timer's capacitor XWT_C was drawn 30 um square instead of 38 um, so the hold
is released about 0.6 times as late. The wake bench ran at tt, slow and fast
and at the four crossed corners, with sleep requested at 40 us (schematic
leaves, extracted and merged drawn leaves).

The following table gives the figures.

==============  ==========  =========
Corner          Settling    Overshoot
==============  ==========  =========
tt              3.79 us     0.00%
slow            4.73 us     1.75%
fast            4.41 us     0.00%
fast_hot_low    5.20 us     0.00%
fast_wcs_cold   5.25 us     3.02%
slow_cold_high  5.42 us     4.09%
slow_bcs_hot    4.84 us     0.00%
==============  ==========  =========

The worst settling fell from 5.73 us (fast_hot_low, the design before
attempt 1, with sleep requested at 38 us) to 5.42 us, and the overshoot stayed
within its 5% goal. The sleep current read 114.3 nA at fast, the reference
started in 11.37 us, 11.74 us and 10.55 us at tt, slow and fast with at most
0.034% start-up injection, and the loop gain read 0.475 at fast. A reduced
deck of the reference, the DAC at a fixed code and the bank showed why the
goal was still missed. At tt VBP was within 0.1 mV of its final value 1 us
after the wake, but the start-up let go late at the cold corners, with VBP
20 mV to 58 mV below its final value, and early at the hot corners, with VBP
90 mV to 180 mV above it. The reference then recovers with a time constant
near 1 us. The change was first kept as the best design, but the crossings
configuration then read the POR's release at 10.02 us to 10.09 us after the
reference starts at fast_wcs_cold, against at most 10 us (9.58 us before),
because the reference starts later when cold with the wider feed, so the
change was not kept. A second run of the wake
bench, on the later range work with sleep requested at 41.25 us, gave figures
within 7 ns of these (4.40 us at fast, 5.19 us at fast_hot_low and 4.84 us at
slow_bcs_hot) and the same overshoot within 0.01 points.
