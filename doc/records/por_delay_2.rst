.. =============================================================================
.. por_delay_2.rst : POR delay attempt with a 64 um level-shift diode
.. =============================================================================

POR delay, attempt 2
====================

The trigger's level-shift diode XTD of the POR was drawn 64 um wide in 16
fingers instead of 16 um, for less shift. The por_cycle deck ran at the four
crossed corners of signoff/crossings.toml, with one supply drop of 100 us and
the core awake, in a copy of the project (schematic).

==============  ============
Crossed corner  RSTN delay
==============  ============
fast_hot_low    2.55 us
fast_wcs_cold   8.98 us
==============  ============

The delay spread 3.5 to 1, and the hot crossing stayed below 3 us, so the
change was not kept. The limit is 3 us to 10 us.
