.. =============================================================================
.. wake_settle_1.rst : wake attempt with a faster reference cascode bias
.. =============================================================================

Wake settling, attempt 1
========================

The reference's NMOS cascode bias VBNC was fed from VBP by 8 DAC units
(1.44 uA) instead of 2, with the diode XMNB four times wider (1.2 um by
16 um), so that VBNC keeps its level and follows VBP on wake instead of
lagging it. The start-up and the wake timer were unchanged. The wake bench ran
at tt, slow and fast and at the four crossed corners, with sleep requested at
40 us (schematic leaves, extracted and merged drawn leaves).

The following table gives the figures.

==============  ==========  =========
Corner          Settling    Overshoot
==============  ==========  =========
tt              5.98 us     0.00%
slow            7.97 us     0.00%
fast            5.18 us     0.00%
fast_hot_low    5.89 us     0.00%
fast_wcs_cold   7.45 us     0.00%
slow_cold_high  7.51 us     0.05%
slow_bcs_hot    5.83 us     0.00%
==============  ==========  =========

Every corner settled later than before (4.60 us, 5.56 us and 5.73 us at tt,
slow and fast_hot_low). A reduced deck of the reference, the DAC at a fixed
code and the bank showed two causes. The start-up follows VBNC, so at tt and
the hot corners it now let go while VBP was still 70 mV to 240 mV above its
final value, and the reference crept up from the low side. At the cold
corners VBP was within a few millivolts after 1 us, but VBN no longer
overshot, so the wake timer ran on less current and released the hold only
after about 7 us. The change was not kept alone, and attempt 2 builds on it.
