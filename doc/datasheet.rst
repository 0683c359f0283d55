.. =============================================================================
.. datasheet.rst : selbias trimmed master bias generator
.. =============================================================================

selbias datasheet
=================

1 Description
-------------

selbias is the trimmed master bias generator of an SG13G2 wearable sensing
chip. A constant-gm beta multiplier with K = 4 and an rhigh source resistor
makes the reference current. A 7-bit binary DAC of unit PMOS mirrors scales it
into the master current, where code 64 gives unity and codes 32 to 127 span
0.5 to 2 times. A wide-swing cascode mirror bank, whose cascodes are biased
from its own diodes, copies the master into four NMOS sinks, two PMOS sources
and one calibration copy. A range bit RANGE halves the gain from the master
to every copy, so that on nominal devices no calibration ends below code 40.
After every power-on a SAR search in SystemVerilog trims the DAC until the
calibration copy develops VREF (0.6 V) across the external resistor RBIAS,
so every output lands on 0.6 V/RBIAS (10 uA at 60 kOhm). The code is held
through sleep, and the analog core wakes in microseconds without a new
calibration. Every output is held off while READY
is low and, after a wake, until the restarted bias has settled, so a load sees
neither the reset code, nor the trial codes of the search, nor the bias
restart.

Every device is sg13_lv of the IHP SG13G2 PDK. The supply range is 1.08 V to
1.32 V and the temperature range -20 C to 85 C.

Every figure in this datasheet names its source. Unless a section says
otherwise, figures come from the sign-off run ``signoff run
signoff/selbias.toml`` of commit 14466b1, run on its own outside CI (section
7.1), with the four drawn leaves (trim array, reference legs, bank mirror and
comparator core) as the netlists extracted from their layouts with exactly
parallel fingers merged, and the other blocks as schematics ("schematic,
extracted core", or the extracted leaves that a bench holds), and with the
logic co-simulated. Figures marked "model" come from the Verilog-A
model of the loop.

2 Pins
------

The following table gives the pins of the analog top (analog/selbias.sp).

============  =========  ===================================================
Pin           Direction  Function
============  =========  ===================================================
VDDA, VSS     supply     analog supply 1.08 V to 1.32 V, one ground for both
VDDD          supply     logic supply, equal to VDDA within 50 mV
CLK           input      1 MHz calibration clock
SLEEP         input      1 powers the analog core down, the code is held
VREF          input      0.6 V calibration reference
RBIAS         analog     external resistor to VSS, 48 kOhm to 72 kOhm, 2 pF
ISNK0..ISNK3  analog     NMOS sinks of 0.6 V/RBIAS, down to 0.35 V
ISRC0, ISRC1  analog     PMOS sources of 0.6 V/RBIAS, up to VDDA - 0.35 V
READY         output     1 once calibrated, the code is valid
============  =========  ===================================================

The logic (logic/sar.sv) has the following ports. Its code and range outputs
are also brought out for test and readback as CODE[6:0] and RANGE. The analog
top takes the range through L_RANGE, beside L_CODE0 to L_CODE6.

=========  =========  ==================================================
Port       Direction  Function
=========  =========  ==================================================
clk        input      CLK
rst_n      input      RSTN of the POR, synchronised inside
sleep      input      SLEEP
cmp        input      comparator decision, 1 while the pin is below VREF
code[6:0]  output     trim code, live trial bit during the search
range      output     1 halves the gain from the master to every copy
ready      output     1 once calibrated
pd         output     sleep and ready, powers the analog core down
cal_en     output     calibration copy and comparator on
half_en    output     half-LSB sink on
cmp_clk    output     gated clock of the comparator
=========  =========  ==================================================

3 Electrical characteristics
----------------------------

3.1 Outputs after trim
~~~~~~~~~~~~~~~~~~~~~~

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and
fast (ff, 1.32 V, 85 C, bcs passives). The following table gives the outputs
after calibration on nominal devices (bench powerup, schematic, extracted
core) beside the untrimmed outputs at the reset code 54 (bench untrimmed,
schematic, extracted trim array, ref legs and bank mirror).

======  =====  ========  =====  =====  ======  =====  =========
Corner  RBIAS  Code      ISNK0  ISRC0  Error   Bound  Untrimmed
======  =====  ========  =====  =====  ======  =====  =========
tt      48 k   66        12.49  12.51  +0.11%  1.03%  -18.6%
tt      60 k   53        9.981  10.00  -0.19%  1.25%  +1.7%
tt      72 k   44        8.251  8.272  -0.99%  1.49%  +22.1%
slow    48 k   112       12.44  12.44  -0.51%  0.50%  -51.8%
slow    60 k   90        9.991  9.996  -0.09%  0.66%  -39.8%
slow    72 k   75        8.332  8.338  +0.06%  0.83%  -27.7%
fast    48 k   60, R 1   12.41  12.45  -0.74%  1.35%  +78.9%
fast    60 k   48, R 1   9.884  9.917  -1.16%  1.47%  +123.6%
fast    72 k   40, R 1   8.209  8.238  -1.49%  1.65%  +168.3%
======  =====  ========  =====  =====  ======  =====  =========

Currents are in uA, and ISNK1 to ISNK3 equal ISNK0 and ISRC1 equals ISRC0 on
nominal devices. "R 1" marks a calibration that set RANGE. The error is that
of the output furthest from 0.6 V/RBIAS, with its sign. The specification allows at most 7% for the trimmed error and
for the bound, and the largest figures are 1.49% and 1.65% (fast, 72 kOhm).
The untrimmed column is the output at code 54 against the same target, so the
trim reduces a spread of -51.8% to +168.3% to within -1.49% to +0.11%. The
search ends within 1 LSB of the pin's trip point at every corner and RBIAS
(loop_error_lsb at most 0.51 LSB, at slow with 48 kOhm, and 0.06 LSB at tt
with 60 kOhm). On nominal devices every search ends at code 40 or above (row
search_code). At the fast corner full gain would need codes 20 to 30, so
RANGE is set and the nominal codes are 40 to 60, where half a step is at most
1.25%. The fast corner with 72 kOhm ends on code 40, so with device mismatch
a search there can end below it, where half a step is a little larger (1.28%
at code 39).

The trimmed error is the largest distance of the six outputs from
0.6 V/RBIAS. The bound adds half a step at the final code to the largest
distance of an output from the calibration copy, and so holds for any RBIAS
between two codes.

The following figure shows the untrimmed and the trimmed errors of the table.

.. figure:: trim_error.png

   Output error before and after calibration, sign-off run of commit 14466b1,
   benches untrimmed and powerup, schematic, extracted core.

3.2 Mismatch
~~~~~~~~~~~~

The following table gives the mismatch figures at each corner, each from 20
fixed-seed samples (benches comp_trip and copy_ratio, schematic, extracted
comparator core in comp_trip and extracted trim array, ref legs and bank
mirror in copy_ratio, each with its fingers merged). The copy ratios are
taken at each corner's calibrated codes in the range that its search sets,
so RANGE is high at fast.

===========================================  =================  =================  =================  ===============
Figure                                       tt                 slow               fast               Limit
===========================================  =================  =================  =================  ===============
Comparator trip offset, mean -3 to +3 sigma  -2.99 to +2.14 mV  -3.05 to +2.06 mV  -3.31 to +2.42 mV  42 mV (stretch)
Sink to copy ratio, mean -3 to +3 sigma      -2.36 to +1.26%    -2.46 to +1.85%    -2.01 to +0.49%    7% (stretch)
Source to copy ratio, mean -3 to +3 sigma    -1.27 to +1.09%    -1.35 to +1.23%    -1.32 to +0.94%    7% (stretch)
Comparator memory zone, worst sample         0.020 mV           0.020 mV           0.020 mV           0.1 mV
===========================================  =================  =================  =================  ===============

At the slow corner, where the codes are highest, the code needed at 48 kOhm
spreads over the same 20 samples to a mean plus three sigma of 117.9, below
the limit of 125 (bench copy_ratio, row top_code). The half-LSB sink on nominal
devices is 0.548, 0.541 and 0.547 steps at tt, slow and fast (row half_lsb,
0.4 to 0.6), the last with RANGE high.

The comparator's input pair and kick devices are four times the area of
the first drawing, which lowered its three-sigma offset from 4.78, 4.43 and
4.88 mV (commit f4a113c). The NMOS sink and copy units of the bank mirror
are 1.8 times the area of the first drawing at the same W/L, and the PMOS
units twice their area (section 6.1). The merged netlists draw one mismatch
sample for each merged device, which has the spread of the mean of its
fingers. Each figure is an estimate from 20 samples.

The accuracy goals add the comparator offset (as a share of the pin voltage)
and the larger of the two ratio errors to the trimmed error and to the bound,
taking each term at its worst corner. The following table gives the sums of
the sign-off run. The bound with mismatch is held at 7% and at the stretch
limit of 5%, and both are met.

=============  =====  ===================  =====  =====
Sum            Base   Comparator, 3.31 mV  Ratio  Total
=============  =====  ===================  =====  =====
Trimmed error  1.49%  0.55%                2.46%  4.51%
Bound          1.65%  0.55%                2.46%  4.67%
=============  =====  ===================  =====  =====

The following table gives the terms of the bound at each corner on the
merged extracted core (the sign-off run) and on the schematic (``signoff sim
signoff/selbias.toml powerup``, ``copy_ratio`` and ``comp_trip`` with
``--schematic`` at the three corners, on a copy of commit 359fc9c, whose
circuit is that of commit 14466b1).

======  ===========  =====  =================  ==========  ============  =====
Corner  Netlist      Bound  Comparator         Sink ratio  Source ratio  Sum
======  ===========  =====  =================  ==========  ============  =====
tt      extracted    1.49%  2.99 mV, 0.50%     2.36%       1.27%         4.34%
slow    extracted    0.83%  3.05 mV, 0.51%     2.46%       1.35%         3.80%
fast    extracted    1.65%  3.31 mV, 0.55%     2.01%       1.32%         4.22%
tt      schematic    1.49%  3.59 mV, 0.60%     1.96%       1.16%         4.05%
slow    schematic    0.83%  3.25 mV, 0.54%     2.03%       1.28%         3.40%
fast    schematic    1.66%  4.39 mV, 0.73%     1.71%       1.13%         4.10%
======  ===========  =====  =================  ==========  ============  =====

With the worst term of each column, the bound with mismatch reads 4.67% on
the extracted core and 4.42% on the schematic. The comparator reads about a
quarter higher on its schematic than extracted, as it did before, and the
sink ratio about a fifth lower.

3.3 Temperature and supply
~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table gives the outputs' dependence on temperature and supply
at each corner (benches untrimmed, supply and knee of the sign-off run of
commit 14466b1, schematic, extracted core in supply and extracted trim array,
ref legs and bank mirror in untrimmed and knee). The drifts are those of ISNK0 from
-20 C to 85 C at the corner's supply.

=============================================  ========  ========  ========  ======
Figure                                         tt        slow      fast      Limit
=============================================  ========  ========  ========  ======
Untrimmed drift at code 54, of the 27 C value  81.7%     74.0%     88.0%     none
Trimmed drift after calibration                0.78 %/K  0.96 %/K  0.54 %/K  none
Supply sensitivity, 1.08 V to 1.32 V           2.34 %/V  0.87 %/V  3.06 %/V  20 %/V
Sink knee margin below 0.35 V, 48 kOhm         103 mV    143 mV    54 mV     0 V
Source knee margin, 48 kOhm                    105 mV    126 mV    84 mV     0 V
=============================================  ========  ========  ========  ======

The trimmed drift is the change of ISNK0 from -20 C to 85 C with the code
held, per kelvin and relative to 0.6 V/RBIAS. The calibration runs after every
power-on, so the drift counts from the temperature at which the chip was last
powered up, and 0.96 %/K is 9.6% over a 10 K change without a new calibration.
The knee is the output voltage (for a source, the headroom from VDDA) at which
the current first leaves a band of 1% around its value at 0.6 V. The margins
at 72 kOhm are larger at every corner.

The following figure shows ISNK0 and ISRC0 after calibration with VDDA held at
1.08 V, the corner's supply and 1.32 V.

.. figure:: supply.png

   Output current against supply, sign-off run of commit 14466b1, bench supply,
   schematic, extracted core.

3.4 Supply current
~~~~~~~~~~~~~~~~~~

The following table gives the analog supply current, without the currents of
the six outputs (bench powerup after calibration, bench sleep, sign-off run of
commit 14466b1, schematic, extracted core).

===============  =======  =======  =======  ============================
Condition        tt       slow     fast     Limit
===============  =======  =======  =======  ============================
Active, 60 kOhm  51.5 uA  37.2 uA  88.6 uA  80 uA at tt and 1.2 V only
Active, 48 kOhm  56.2 uA  41.7 uA  93.5 uA  none
Asleep, 85 C     n/a      n/a      115 nA   200 nA at fast and 85 C only
===============  =======  =======  =======  ============================

The reference's branches carry the untrimmed reference current, which is 3.8
times larger at fast than at slow, so the active current grows from slow to
fast. The specification bounds it at tt and 1.2 V only. The VBPC feed of
the reference, four times wider for the wake, carries about 1.1 uA more, and
the active current at tt rose from 50.0 uA to 51.1 uA, and to 51.5 uA with
the larger bank units. The DAC steers all 127 units either into IMASTER or
into its dump at every code, so RANGE high, where IMASTER carries twice the
output current, leaves the active current at fast at 85 uA to 93 uA as
before. The current asleep is
115 nA, against the limit of 200 nA and the goal of 100 nA. Asleep, each NMOS
sink still carries the off-state leakage of its devices from its load, which
this figure leaves out and which rises steeply with temperature.

3.5 Output current noise
~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the output current noise is an estimate from a .noise analysis
of the calibrated, static circuit, in which no clocked circuit runs because
the comparator's clock has stopped. The bench (noise, not a sign-off row) sets
the code that the calibration would reach at 60 kOhm and holds ISNK0 at
0.35 V. It was run once a corner with ``signoff sim signoff/selbias.toml noise
--corner CORNER`` on commit e1dc5f8 (schematic, extracted array), before the
reference, the bank and the comparator were split and drawn, and was not run
again. The deck now runs with ``--schematic``, because the extracted legs
renumber the reference resistor whose share it reports.

===============================  =============  =============  =============
Figure, ISNK0 at 60 kOhm         tt, code 53    slow, code 92  fast, code 24
===============================  =============  =============  =============
Noise density at 1 kHz           18.99 pA/rtHz  22.31 pA/rtHz  15.09 pA/rtHz
Noise density at 100 kHz         7.32 pA/rtHz   8.95 pA/rtHz   5.28 pA/rtHz
Integrated, 1 Hz to 100 kHz      3.11 nA rms    3.81 nA rms    2.29 nA rms
Integrated, of the output        312 ppm        384 ppm        229 ppm
Share of the reference resistor  16.1%          16.4%          14.4%
===============================  =============  =============  =============

The share of the reference resistor (rhigh) is that of its noise power in the
total.

4 Timing
--------

The calibration runs from the 1 MHz CLK. After RSTN rises and passes the
two-flop synchroniser, the logic sets code 40 and waits eight cycles, decides
the range, sets code 64 and waits two cycles, decides seven bits, one a cycle,
and spends one verify cycle before READY rises, 21 cycles in all. The
following table gives the timing figures of the sign-off run of commit
14466b1 (schematic, extracted core where the bench holds the drawn leaves).

====================================================  ===============  ===============  ===============  =============
Figure                                                tt               slow             fast             Limit
====================================================  ===============  ===============  ===============  =============
Calibration, from the ramp crossing 1.08 V to READY   25.5 us          25.5 us          24.3 us          60 us
Reference start-up to 2% of its final current         11.7 us          11.5 us          11.2 us          20 us
RSTN release after the reference starts               5.99 to 6.31 us  6.17 to 7.12 us  3.25 to 4.11 us  3 to 10 us
Reset length after a supply drop of 1 us to 100 us    8.63 us          9.40 us          4.70 us          at least 3 us
Wake settling to 2% of the outputs, code held         4.60 us          5.56 us          4.68 us          10 us
Wake overshoot, largest output over its final value   0.20%            1.18%            0.00%            10%
Largest output before READY, of its final value       8.0%             1.7%             34.2%            110%
DAC settling, code 64 to 32 and back                  269 ns           245 ns           294 ns           350 ns
DAC settling, drawn mirror, RANGE low                 290 ns           262 ns           308 ns           350 ns
DAC settling, drawn mirror, RANGE high                222 ns           not set          267 ns           350 ns
Pin residual 950 ns after a step                      0.172 step       0.161 step       0.062 step       0.2 step
====================================================  ===============  ===============  ===============  =============

The DAC figures come from ``signoff run signoff/trim_array.toml`` and
``signoff run signoff/bank_mirror.toml`` on commit 14466b1, with the
extracted array or mirror and the other blocks as schematics. With RANGE
high the mirror is judged at tt and fast only, because the slow corner's
search never sets RANGE (full-gain codes 75 to 116), and its bench steps there
would give outputs of 1.7 uA to 3.4 uA, whose cascode biases settle in about
400 ns. The supply ramp rises from
0 V to the corner's supply in 10 us. The start-up bench loads the reference
with the DAC at code 64 and the bank, and its legs are extracted. The
start-up injection, the change of the reference current caused by the
start-up circuit once running, is 0.022% at worst (fast, limit 1%), and the
largest open-loop gain of the reference's positive feedback loop is 0.48
(fast, limit 0.8).

The start-up pulls VBP with about 2 uA, below the reference current, so
READY comes about 4 us later than with the first start-up, which pulled VBP
far below its operating point, and the range decision adds two cycles.
The largest output before READY is a spike of about a nanosecond at an edge
of the search. The range unit's gate switch is weak, so the unit's gate
charge does not kick the held outputs when RANGE is set, which gave a spike
of 189% of the final output at fast with a 4 um switch. After a wake the
outputs stay off until the wake timer releases them, 3 us to 5 us after
SLEEP falls, and then rise to their values from below (section 5.2).

The crossings configuration (``signoff run signoff/crossings.toml`` on
commit 14466b1) repeats the DAC settling in both ranges, the pin residual,
the wake and the POR at the four crossed corners. The following table gives
its figures. RANGE high is judged at the two hot crossings, whose searches
set it.

====================================================  ==============  ============  ============  =============  ========
Figure                                                slow_cold_high  fast_hot_low  slow_bcs_hot  fast_wcs_cold  Limit
====================================================  ==============  ============  ============  =============  ========
DAC settling, RANGE low                               291 ns          295 ns        257 ns        328 ns         350 ns
DAC settling, RANGE high                              not set         260 ns        232 ns        not set        350 ns
Pin residual 950 ns after a step                      0.180 step      0.001 step    0.052 step    0.1997 step    0.2 step
Wake settling to 2% of the outputs, code held         5.62 us         5.72 us       5.49 us       5.43 us        10 us
Wake overshoot, largest output over its final value   2.23%           0.00%         0.00%         1.60%          10%
RSTN release after the reference starts, us           8.06 to 8.93    2.77 to 3.39  2.93 to 3.67  9.03 to 9.58   3 to 10
====================================================  ==============  ============  ============  =============  ========

RSTN releases 2.77 us after the reference starts at fast_hot_low, below the
3 us limit, which is recorded as out of reach (section 7.4).

5 Operation
-----------

5.1 Power-on calibration
~~~~~~~~~~~~~~~~~~~~~~~~

The supply ramp coupled onto the POR's timing capacitor holds RSTN low until
the running reference has discharged it. The logic leaves reset through a
two-flop synchroniser, sets code 40 with RANGE low and CALEN and HALFEN high,
and waits eight clock cycles for the pin to settle. The comparison on the
last of them decides the range. RANGE is set when the pin is above VREF,
which means that full gain would need a code below 40. The code then goes to
64 with the chosen range, and after two more cycles the logic decides one bit
a clock, most significant first. During a decision the DAC sees the registered code with the
bit under test replaced by the comparator's live output and the next bit set,
so the pin has about 950 ns to settle before the next comparison. CMP is 1
while the pin is below VREF, so a bit is kept while the calibration copy is
too small.

With RANGE high a second NMOS input unit, in the same common centroid as the
first, joins IMASTER through a gate switch, so every copy, the calibration
copy included, carries half the DAC current. With RANGE low its gate is
clamped to VSS and IMASTER sees only its cascode's drain junction. Near the
boundary either range is valid, because a full-gain code of 40 is a
half-gain code of 80. On nominal devices final codes lie in 40 to 127 with
RANGE low and in 40 to about 82 with RANGE high (section 3.1). RANGE is held
through sleep with the code.

The calibration copy carries a half-LSB sink while HALFEN is high, so the
search ends on the code nearest to the target rather than the one below it.
With RANGE high a second diode joins the half-LSB sink's line, so it takes
half a step of the halved gain.
After bit 0 one verify cycle follows at the final code with HALFEN low, and
READY then rises, CALEN falls and the comparator clock stops.

Every output is held off while READY is low, from the start of the supply
ramp to the end of the verify cycle, without a clock. The hold opens the gate
switch of the sinks and clamps their gates to VSS, and opens the transmission
gate of the sources and clamps their gates to VDDA. The calibration copy, the
NMOS copy and the PMOS input branch stay on their lines, so the search sees
the same mirror with or without the hold. Once READY rises the output gates
join their lines from their off rails, so the outputs rise to their values
from below.

The following figure shows a calibration at the typical corner with 60 kOhm.
The code is 54 during reset, 40 while the pin settles, 64 after the range
decision (RANGE stays low at tt), and the search ends on
code 53, after which READY rises and CALEN removes the calibration copy.

.. figure:: calibration.png

   Power-up calibration, sign-off run of commit 14466b1, bench powerup at tt and
   60 kOhm, schematic, extracted core.

5.2 Sleep and wake
~~~~~~~~~~~~~~~~~~

PD is SLEEP and READY, without a clock, so a sleep request during calibration
waits for READY and wake needs no clock. PD pulls every mirror and cascode
gate to its off rail, and every path from VDDA then has two off devices in
series. The code register is written only during calibration, so the code is
held through sleep, and the outputs return without a new calibration.

On wake the start-up pulls VBP weakly and VBPC hard, so the PMOS cascodes
conduct as soon as VBP moves, and it lets go once the reference's cascode bias
carries a few percent of its current. The bank's wake timer holds every
output from PD until a 1.2 pF capacitor, precharged in sleep, has been
discharged by a copy of one finger of the reference's M1, an eighth of the
reference current. The delay then scales with the current that restores VBP,
which spreads 3.7 times over the corners, where a copy of the trimmed master
current released the hold with VBP still 11 mV low at a cold crossed corner
(Design failures, note 38). The outputs are then released onto
settled lines and rise from below. In sleep every path of the timer has two
off devices.

The following figure shows the outputs as the core wakes at the typical
corner with 60 kOhm, with the code held from the calibration before sleep.

.. figure:: wake.png

   Wake from sleep, sign-off run of commit 14466b1, bench wake at tt, schematic,
   extracted core. The dotted lines lie 2% above and below 10 uA.

The following figure shows the same wake at the crossed corner with the
largest overshoot, slow_cold_high (ss, -20 C, 1.32 V, wcs passives), where
the outputs peak 2.23% over their final value.

.. figure:: wake_crossing.png

   Wake from sleep at the worst crossed corner, sign-off run of commit 14466b1
   of the crossings configuration, bench wake at slow_cold_high, schematic,
   extracted core.

5.3 Loop model
~~~~~~~~~~~~~~

model/selbias.va is a Verilog-A model of the loop for OpenVAF, built with
``make model``. It has the following equations, with the code taken from the
logic levels of CODE[6:0]:

* calibration copy into the pin, (ratio x i0 x code / 64 - ihalf x HALFEN)
  with RANGE low and (ratio2 x i0 x code / 64 - ihalf2 x HALFEN) with RANGE
  high, fading over the last 0.15 V below VDDA,
* comparator output high while the pin lies below VREF + offset.

The model is continuous in time. The comparator's SR latch is represented by
an XSPICE d_dff clocked by CMPCLK between the model's output and the logic,
because a continuous threshold would flip CMP within a clock period whenever
the pin crosses it, and the search would oscillate.

The bench model of the sign-off run of commit 14466b1 takes the model's
parameters at each corner from simulations of the blocks (schematic, extracted
core) in the same run. I0, the copy ratios and the half-LSB currents in both
ranges come from the reference, DAC and bank at code 64, and the offset from
a bisection of the comparator's trip point. It then runs the model with the
logic at 48, 60 and 72 kOhm and the whole transistor circuit at the same
values. Near the range boundary either range is valid, so the codes are
compared as full-gain codes, code / (1 + RANGE), in steps of the
transistors' range.

======  ========  =====  ======  ========  ========  =========  ===============  ================  ==========
Corner  I0        Ratio  Ratio2  ihalf     ihalf2    Offset     Model codes      Transistor codes  Difference
======  ========  =====  ======  ========  ========  =========  ===============  ================  ==========
tt      11.84 uA  1.025  0.506   105.1 nA  54.5 nA   -0.083 mV  66, 53, 44       66, 53, 44        0
slow    6.737 uA  1.058  0.538   59.7 nA   30.8 nA   -0.200 mV  112, 90, 75      112, 90, 75       0
fast    25.81 uA  1.044  0.516   219.2 nA  114.3 nA  -0.044 mV  60, 48, 40 (R)   60, 48, 40 (R)    0
======  ========  =====  ======  ========  ========  =========  ===============  ================  ==========

The codes are given for 48, 60 and 72 kOhm in turn, and (R) marks RANGE
high, which the model and the transistors set at the same corner and RBIAS.
The model agrees with the transistors at every corner and RBIAS (row
model_code, at most 1 LSB). On the earlier bank it ended one code low at
slow with 48 kOhm, from the DAC and the copy carrying about 0.5% less at the
top of the range than the model's linear I0 x code / 64 (Design review,
DR-24). The copy ratio with RANGE high, ratio2, lies within 2% of half the
full-gain ratio. The switched unit's gain error is common to the outputs and
the calibration copy, so the calibration removes it.

6 Layout
--------

6.1 Drawn leaves
~~~~~~~~~~~~~~~~

Every matched group of the analog core is drawn, each leaf by its own short
gdstk script under layout/, and ``make layout`` writes them all to build/gds.
The following table gives the drawn leaves and their matching.

================  ===================  =================================================================
Leaf              Size                 Matching
================  ===================  =================================================================
trim_array        113.3 um x 82.0 um   127 units and the half-LSB pair, every bit symmetric about the centre, 96 dummies
ref_legs          89.0 um x 83.2 um    M1 and M2 interleaved 1 to 4 about a common centre, the two PMOS legs ABBA, dummies at every edge
bank_mirror       226.4 um x 88.7 um   seven NMOS units and four PMOS units, each set point-symmetric about its centre, dummies at every edge
comparator_core   34.6 um x 24.7 um    input pair and kick devices as a cross-coupled quad, latch and resets mirrored about the pair's axis
================  ===================  =================================================================

Each leaf has an ntap ring round its N-well and a ptap ring tied to VSS, and
every port is labelled on metal in its top cell. The PMOS units of ref_legs
are the trim array's unit, so the reference's legs and the DAC match by
construction. bank_mirror brings every unit gate and every output cascode
gate out on its own port, so the switches and holds around it are drawn
apart from the matched devices.

The following table gives the sign-off of the drawn leaves (``signoff run``
on each leaf's configuration, commit 14466b1). The last two
columns give the leaf's own row on its extracted netlist and on its
schematic, in the same bench with the blocks around it as schematics, at tt,
slow and fast.

================  =========  ====  ===================  ========  ==========================================  ==================================  ==================================
Leaf              Area       DRC   LVS                  Wiring    Row                                         Extracted                           Schematic
================  =========  ====  ===================  ========  ==========================================  ==================================  ==================================
trim_array        9287 um2   0     225 devices, 11 pts  566 fF    array_settle, at most 350 ns                269.3, 244.7, 293.9 ns              269.3, 244.7, 293.9 ns
ref_legs          7401 um2   0     9 devices, 8 ports   425 fF    legs_startup, at most 20 us                 11.63, 11.52, 11.08 us              11.66, 11.53, 11.11 us
bank_mirror       20142 um2  0     22 devices, 32 pts   1344 fF   mirror_settle, at most 350 ns               290.3, 262.3, 307.9 ns              269.3, 244.7, 293.9 ns
bank_mirror                                                       mirror_settle_range, at tt and fast         221.5 ns at tt, 267.3 ns at fast    267.6 ns at tt, 256.7 ns at fast
comparator_core   855 um2    0     13 devices, 7 ports  62 fF     core_trip, within 0.5 mV                    -0.078, -0.205, -0.034 mV           -0.005, -0.166, +0.063 mV
================  =========  ====  ===================  ========  ==========================================  ==================================  ==================================

LVS counts devices after parallel fingers are merged and shorted dummies
dropped. Wiring is the extracted capacitance, with no resistance. The leaf
configurations simulate Magic's netlist with every finger and dummy, and
selbias and crossings simulate it with exactly parallel fingers merged
(``make merged``). With RANGE low the extracted mirror settles 14 ns to 21 ns slower
than its schematic, from the wiring on its NMOS gate lines. With RANGE high
the calibration copy rings about its final value, so the time to 0.1 step
moves either way with small changes (46 ns faster at tt and 11 ns slower at
fast). The extracted array moves the DAC's settling by less than 0.1 ns,
because its drains feed the low-impedance cascode sources of the switches. The comparator's drawn core trips within 0.21 mV
of VREF on nominal devices, against the 0.5 mV of its row, and its
schematic figures come from ``signoff sim signoff/comparator_core.toml
comp_trip --schematic`` on commit 4a4d71a, whose comparator is that of
14466b1. layout/kit.py holds the PDK's layers, contact rules and drawing
primitives that the four scripts share, while each leaf's placement and
matching stay in its own script.

The following figures show the drawn leaves, made by layout/plot_layout.py
from the GDS that ``make layout`` writes.

.. figure:: trim_array.png

   Trim array, drawn layout.

.. figure:: ref_legs.png

   Reference legs, drawn layout. The PMOS legs and their dummies are at the
   top in their well, the interleaved M1 and M2 below, and RS at the right.

.. figure:: bank_mirror.png

   Bank mirror, drawn layout. The PMOS units and cascodes are at the top in
   their well, the NMOS units in two rows below with the fingers of the input
   and range units in the middle, and the cascodes at the right.

.. figure:: comparator_core.png

   Comparator core, drawn layout. The input quad is in the middle, the latch
   and resets above it in the well, mirrored about the vertical axis.

6.2 Routed logic
~~~~~~~~~~~~~~~~

The logic goes through the kit's stock OpenROAD flow (``make flow``, section
7.2) into a block of 115.3 um by 115.3 um with 146 cells, 18 of them
sequential, and 2052 um2 of cell area. The switches, holds, start-up, bias
diodes, POR, comparator logic and interface inverters are not drawn, and their
wire loads are estimates in the schematics.

7 Verification
--------------

7.1 Sign-off
~~~~~~~~~~~~

The figures of this datasheet come from ``signoff run`` on each
configuration in signoff/ on commit 14466b1, each run on its own outside CI,
except the comparator core's run, which was made on commit 4a4d71a with the
same comparator. The following table gives their verdicts.

===============  ============  ==============================================================================
Run              Verdict       Items
===============  ============  ==============================================================================
selbias          SIGNOFF OPEN  lock 2 of 2, spec 32 of 32, goals 4 of 5 (wake_settle_worst_us open), faults 6 of 6
crossings        SIGNOFF OPEN  spec 7 of 8 (por_delay open and out of reach), goals 1 of 2 (wake settling open)
trim_array       SIGNOFF PASS  lock, DRC, LVS, extraction, spec 3 of 3, faults 1 of 1
ref_legs         SIGNOFF PASS  lock, DRC, LVS, extraction, spec 2 of 2
bank_mirror      SIGNOFF PASS  lock, DRC, LVS, extraction, spec 3 of 3
comparator_core  SIGNOFF PASS  lock, DRC, LVS, extraction, spec 2 of 2, faults 1 of 1
===============  ============  ==============================================================================

selbias runs every bench at tt, slow and fast, the mismatch benches with 20
fixed-seed samples a corner, and the logic, flow and rule commands once, with
the four drawn leaves extracted and merged and the other blocks as schematics
with junction areas and estimated wire loads. Every row of the selbias run
is met, and the goals are met except the 3 us wake settling, which is open
after three recorded attempts (section 7.4). Each drawn leaf's own run checks
DRC, LVS and its rows on Magic's extracted netlist, and the crossings run
repeats the block benches and the wake at the crossed corners.

7.2 Logic
~~~~~~~~~

The following table gives the logic's figures (sign-off run of commit 14466b1).
The testbenches simulate logic/sar.sv in Icarus Verilog around a behavioural
model of the loop with the equations of section 5.3.

=====================================================  ===============  =====
Figure                                                 Result           Limit
=====================================================  ===============  =====
sar_bench, failures (row logic_failures)               0                0
sar_bench, checks (row logic_checks)                   82027            none
sar_reset, unknown or floating output bits, 384 cases  0                0
Routed SAR, routing, DRC and antenna violations        0                0
Routed SAR, setup slack at slow and fast               8.96, 9.59 ns    0
Routed SAR, hold slack at slow and fast                0.319, 0.103 ns  0
Routed SAR, LU.b violations of the rule script         0                0
Routed SAR, wide-metal spacing violations              0                0
=====================================================  ===============  =====

sar_bench runs 256 searches with targets over the whole code range, both
decisions of every bit, searches beyond both ends of the range, 43 searches
with the pin on the trip point, 48 with the half step, copy ratio and offset
spread, sleep requested at every clock edge and wake with the code held, and
reset asserted at every edge with the clock high and low and asleep and awake.
Its loop model halves the gain and the half-LSB current while RANGE is high.
It decides the range with full-gain targets just below and above code 40, on
the boundary with the comparator undecided (where either range must end
within half a step, with codes compared as code / (1 + RANGE)), and with
sleep and reset in the range cycles, and it checks that RANGE is held
through sleep, that no search ends below code 40 where the target allows,
and that neither the code nor RANGE changes while READY is high.
Its loop model decides on the rising edge of CMPCLK and holds its output, and
the bench checks that CMP changes only then. The flow runs the kit's
OpenROAD flow at the slow and fast corners with a 5% derate on both and the
1 MHz CLK.

The DRC count of the routed SAR is taken from the kit's KLayout deck without
its density rules, because metal and active density is met by the fill of the
whole chip and not by a 115 um block. With the density rules on, the deck
reports 15 errors on the routed SAR, one for each density and fill rule of
Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, and no other (one
run of the deck on the GDS of commit e1dc5f8, outside the sign-off run). The
chip's fill must meet them. The rule script found 1371 N+ diffusion shapes and 11 substrate
ties in the routed SAR.

7.3 Planted faults
~~~~~~~~~~~~~~~~~~

Each planted fault is a patch that signoff applies to a copy of the project,
after which the named row must fail. The following table gives the results of
the runs of commit 14466b1 (the comparator core's of commit 4a4d71a, and the
count of range_sense from its own run).

=====================  ===================================================  ==============  ==========================================
Fault                  Change                                               Row             Result
=====================  ===================================================  ==============  ==========================================
startup_enable         second start-up switch XMS3E gated by PD             ref_started     caught
startup_release        start-up pull-down XMS2 with its gate on VBN         startup_off     caught
half_lsb_width         half-LSB mirror drawn at twice its width             half_lsb        caught
half_lsb_range         second half-LSB diode left out of the range switch   half_lsb        caught, with RANGE high at fast
sleep_before_ready     sleep honoured before READY                          logic_failures  caught
range_sense            RANGE decided on the wrong sense of the comparator   logic_failures  caught, 13918 failures
layout_bit5_on_bit4    one bit 5 unit strapped to bit 4 in the trim array   LVS             caught
comparator_latch_wire  OUTP riser run 2.5 um beside the CLK line            core_trip       caught, 3.42 to 4.19 mV
=====================  ===================================================  ==============  ==========================================

The last two run in the configurations of their drawn leaves.

7.4 Open items
~~~~~~~~~~~~~~

The following items are open.

* RSTN releases 2.77 us after the reference starts at the crossed corner that
  is fast and hot at 1.08 V, below the limit of 3 us, and 9.58 us at the
  slowest crossed corner. Three designs were tried, and their records are
  kept beside the design failure notes (1.88 us to 7.00 us, 2.55 us to
  8.98 us, and no reset at one corner). The row is recorded as out of reach.
  The reference current spreads 3.9 times over the crossed corners, and a POR
  that needs no clock needs its timing capacitor to VSS. The calibration is
  not affected.
* The wake settling meets its 10 us row at 4.60 us to 5.56 us at the three
  corners and 5.43 us to 5.72 us at the crossed corners, but not the 3 us
  goal. Three attempts are recorded as Wake settling, attempts 1 to 3. The
  best reached 5.42 us at its worst crossing but moved the POR's release
  past 10 us at fast_wcs_cold, so none was kept. The start-up lets go late
  when cold and early when hot, and the reference then recovers with a time
  constant near 1 us.
* The current asleep meets its 200 nA row at 115 nA, but not the 100 nA
  goal, and the parked DAC units are not built yet.
* The new search on wake, the output enables and the PTAT output are not
  built yet.
* The switches, holds, start-up, bias diodes, POR, comparator logic and
  interface inverters are not drawn, and their wire loads are estimates.
* The density rules are not checked on the routed SAR, which fails them
  without the chip's fill (section 7.2).
