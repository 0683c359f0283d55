.. =============================================================================
.. por_delay_1.rst : POR delay attempt with a 1 um level-shift diode
.. =============================================================================

POR delay, attempt 1
====================

The trigger's level-shift diode XTD of the POR was drawn 1 um wide instead
of 16 um in total, to raise the trip point most where the threshold is
highest. The por_cycle deck ran at the four crossed corners of
signoff/crossings.toml, with one supply drop of 100 us and the core awake,
in a copy of the project (schematic).

==============  ============
Crossed corner  RSTN delay
==============  ============
slow_bcs_hot    1.88 us
fast_wcs_cold   7.00 us
==============  ============

The delay spread 3.7 to 1, wider than with the 16 um diode, so the change was
not kept. The limit is 3 us to 10 us.
