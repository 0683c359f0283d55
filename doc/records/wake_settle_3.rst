.. =============================================================================
.. wake_settle_3.rst : wake attempt with a later start-up release
.. =============================================================================

Wake settling, attempt 3
========================

On the design of attempt 2, the start-up's release device XMS2 was drawn 2 um
wide instead of 4 um, so the start-up lets go at about 8% of the bias current
instead of 4%. This was meant for the hot corners, where the start-up of
attempt 2 let go while VBP was still well above its final value. The wake
bench ran at tt, slow and fast and at the four crossed corners, with sleep
requested at 40 us (schematic leaves, extracted and merged drawn leaves).

The following table gives the figures.

==============  ==========  =========
Corner          Settling    Overshoot
==============  ==========  =========
tt              3.66 us     0.47%
slow            4.96 us     2.05%
fast            4.18 us     0.00%
fast_hot_low    4.99 us     0.00%
fast_wcs_cold   5.36 us     3.57%
slow_cold_high  5.47 us     4.54%
slow_bcs_hot    4.64 us     0.00%
==============  ==========  =========

The hot corners gained 0.2 us, but the cold corners, where the start-up
already let go late, lost about as much, and the worst settling rose from
5.42 us to 5.47 us (slow_cold_high). The release point moves with temperature
and supply either way, because the start-up's pull-up XMS1 is a fixed PMOS
current while the reference current rises with temperature. The change was
not kept.
