.. =============================================================================
.. por_delay_3.rst : POR delay attempt with a resistor-set trip level
.. =============================================================================

POR delay, attempt 3
====================

The trigger was replaced by a PMOS on the timing node with its trip level a
resistor drop below VDDA, set by a second copy of the reference current
through rhigh 0.5 um by 250 um, so the swing grows with the current and the
delay tends to R times C. The por_cycle deck ran at the four crossed corners
of signoff/crossings.toml, with one supply drop of 100 us and the core awake,
in a copy of the project (schematic).

With a pull-down of the trip node mirrored from VBN, the node floated high
before the reference started at fast_hot_low, and no reset was given there.
With an added pull-down gated by the timing node, the delays were the
following.

==============  ============
Crossed corner  RSTN delay
==============  ============
fast_hot_low    2.45 us
slow_cold_high  11.9 us
==============  ============

Both ends missed the limit of 3 us to 10 us, so the change was not kept.
