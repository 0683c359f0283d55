.. =============================================================================
.. failures.rst : design failures met while building selbias
.. =============================================================================

Design failures
===============

Each entry gives a failure met on the schematic, its cause and its fix. The
runs are ``signoff sim`` runs of the named bench unless stated otherwise.

1. Reference cascode bias waited for the loop
---------------------------------------------

The first reference biased its NMOS cascodes and VBPC from branches that only
conduct once the loop runs. From all nodes at zero the cascodes stayed off, so
the start-up current had no path and the reference stayed at zero current.
The start-up now pulls VBP low directly, which turns on the PMOS legs and the
diode that feeds the cascode bias, and the VBPC feed is a mirror of the NMOS
cascode diode.

2. Start-up transistor too weak against the larger M1
-----------------------------------------------------

After M1 was widened for gm/ID 25, the NMOS that pulls the start-up node low
(XMS2) no longer beat the always-on pull-up, so the start-up kept injecting
into the running loop. Widening XMS2 to 20 um fixed the typical corner, but at
85 C its leakage then matched the pull-up before the loop ran, and at the fast
corner the reference started only at the end of the ramp. XMS2 is now 10 um by
1 um, which releases the start-up at every corner and leaves it strong enough
to start mid-ramp (startup bench, 7.9 us at the fast corner).

3. Reference spread wider than planned
--------------------------------------

The plan expected a spread of 3.4 from slow to fast. The master current at
code 64 came out at 6.70, 11.73 and 25.6 uA at the slow, typical and fast
corners (DC runs of the reference, DAC and bank), a spread of 3.8. RS was set
so that the highest needed code, at the slow corner with 48 kOhm, lands near
120 (powerup bench, code 120). The lowest code is then 20 at the fast corner
with 72 kOhm, where one step is 5% rather than the planned 4.2%.

4. Sleep current over its limit
-------------------------------

The first sleep run at the fast corner drew 226 nA against 200 nA. A split of
the supply current by block showed 43 nA in the interface inverters, 56 nA in
the bank and 41 nA in the DAC. Long NMOS devices in this kit leak about 12 nA
per um of width at 85 C whatever their length, and minimum-length PMOS devices
about 4 nA per um. Three changes brought the run to 121 nA: a third off device
(a short NMOS switch) in the NMOS copy that feeds the bank's PMOS input diode,
short PMOS-off switches in the bank's bias taps, and 0.2 um PMOS devices in
every interface inverter and DAC bit driver.

5. Start-up device alone under the pulled-up VBP
------------------------------------------------

In sleep the start-up device that pulls VBP low had VBP at VDDA on its drain
and was the only off device in that path, so it leaked 12 nA at the fast
corner. A series NMOS gated by PDB now keeps two off devices in that path.

6. Sinks sit below the calibration copy
---------------------------------------

The calibration copy's drain sits near 0.6 V and its NMOS copy between 0.55 V
and 0.92 V, while the sinks sit at 0.35 V, so the sinks carry 0.14% to 0.86%
less than the copy (copy_ratio bench, slow to fast, nominal devices). The
accuracy budget gives this systematic error 0.5%, which the fast corner
exceeds, and it is left open.

7. Sink in triode at the slow corner
------------------------------------

With 72 kOhm at the slow corner the first NMOS unit (14 um by 6 um) ran at a
VDS of 0.136 V against its saturation voltage of 0.150 V, so the sink lost
1.1% between 0.6 V and 0.35 V and its compliance margin was -17 mV (knee
bench). The units are now 28 um by 6 um and the quarter-unit taps 7 um by
6 um, which lowers the overdrive, and every knee margin is at least 31 mV.

8. POR missed a short supply loss in sleep
------------------------------------------

With the plan's capacitor, trigger and keeper, por_cycle asleep at the slow
corner gave no reset at all after drops of 1 us and 10 us. In sleep the
reference is off, the node was clamped near -0.3 V during the drop, so the
capacitor kept about 0.3 V, and the node came back below the trigger threshold
while the keeper held it down. A supply-loss clear now empties the capacitor
and pulls the trigger low whenever VDDA falls below about half of a held
node, and every drop from 1 us to 100 us, awake or asleep, gives at least
6.9 us of reset.

9. POR delay spread and static current
--------------------------------------

IPOR spreads 4.8 to 1 from slow to fast (0.16 uA to 0.77 uA), which the plain
trigger turned into a 6 to 1 spread of the delay. The trigger now releases at
an NMOS threshold plus a diode drop, which moves with the corner the other way,
and the delay runs 3.5 us to 8.7 us. A first feedback device of that trigger
fed the diode and drew 30 uA once reset was released, and the trigger output
held 0.45 V through a drop. The feedback now acts on the trigger output, and
the clear also pulls the trigger low.

10. Comparator remembered its last decision
-------------------------------------------

The NAND latch loaded outp and outn differently by its state, so the trip
point moved by about 5 mV with the previous decision and with the solver's
step. An inverter on each latch output now feeds a NOR latch, so both sides
see equal loads, and the trip point agrees within 0.02 mV between a 10 ns step
at reltol 1e-4 and a 1 ns step at reltol 1e-6.

11. Comparator offset from its own kickback
-------------------------------------------

The comparator reset on the falling edge of CMPCLK, 500 ns before the next
decision, and that reset kick on the RBIAS pin left about 1 mV at the next
decision. The on-chip replica of the pin's impedance on INN moves with the
rhigh and MIM corners while the pin does not, so the trip point carried +0.87,
+2.85 and -1.16 mV at the typical, slow and fast corners, and the SAR at the
slow corner with 72 kOhm kept a bit with the pin 2.4 mV above VREF
(loop_error_lsb 0.81). The latch now evaluates on an internal pulse of 60 ns
to 128 ns, timed by an rhigh resistor and a MIM capacitor on a falling node so
that the inverter threshold offsets the passive spread (a rising node gave 54
ns to 172 ns). The pulse alone still left up to 1.2 mV from the evaluation
kick, which the replica divides differently from the pin, so two NMOS dummies
of a fifth of an input device, clocked against the pair, cancel it. The trip
point is now within 0.05 mV of VREF at every corner (comp_trip bench) and the
slow, 72 kOhm calibration reads 0.41 LSB.

12. Simulator and bench slips
-----------------------------

One of 20 comparator samples stopped with 'timestep too small' at the first
clock edge, so comp_trip runs at reltol 1e-5. A ``reset`` after
``alterparam`` drops the save list, so the DC benches give their save list
again after each reset. signoff reads a parameter expression only up to its
first space, so a deck that used ``{rbias}`` inside a spaced expression was
reported as not using it, and the target now has its own parameter. Sweeping
a sink and a source in one run left the other output unsettled, so the knee
bench sweeps them in separate runs.

13. Measurement slips
---------------------

An AC run with ``ac lin 2`` gave a single point, so no response could be read
from it, and the loop bench sweeps by decades. A ``write`` of vectors from two
plots renamed them, so each analysis writes its own raw file or its own plot.
An ASCII raw file cut inside its last number still parsed, so the reader now
checks the point count of every variable. ngspice writes no point at time zero
after ``uic``, so a settling time counted from zero adds back the first
sample's time.

14. Trip search missed the comparator's memory zone
---------------------------------------------------

comp_trip at the slow corner with 20 samples failed in 3 samples with a trip
point bracket of 0.332 mV against 0.1 mV. Near its trip point the comparator's
decision depends on the one before it (in sample 5 the trial at -1.5625 mV
decided high and then low). The bisection followed the last decision alone,
took that trial as a clear low and spent its remaining halvings below it, and
the nearest clear low stayed at -1.25 mV. A trial with mixed decisions now
joins a zone, and each later trial halves the wider of the two gaps between
the zone and the nearest clear trials, until both gaps are within 0.01 mV or
28 trials have run. The bench prints the distance between those two clear
trials as zone_mv, which bounds the width of the zone, and the trip point is
the middle of that bracket. With 20 samples every run is now measured, the
offset reads 3.69 mV, 3.61 mV and 3.59 mV at three sigma at the typical, slow
and fast corners, and zone_mv is at most 0.010 mV, 0.029 mV and 0.020 mV.

15. Reference current rose with the larger M1, M2 and RS
--------------------------------------------------------

M1 and M2 at 4 um long and four times their area, with RS at 2 um by
18.4 um, raised I0 at code 64 from 11.76 uA to 14.02 uA at the typical corner
(untrimmed bench), so the slow corner would have used the DAC's lower codes
and the fast corner codes near 17. RS is now 21.2 um long. I0 is 11.94 uA at
the typical corner, and the slow corner at 48 kOhm needs code 118.7.

16. Larger PMOS units slowed the calibration copy
-------------------------------------------------

The PMOS units at four times their area (43.6 um by 4 um) brought the sink
ratio towards its budget, but the PMOS line then carried four large gates
behind a diode at the output current, and the calibration copy took 412 ns
to settle within 0.1 step at the typical corner (dac_step, schematic), against
the 350 ns row. A PMOS diode at twice the current, fed by two NMOS units,
gave 389 ns, because the NMOS line then carried one more unit.

17. A separate sink diode erred at the fast corner
--------------------------------------------------

A second PMOS copy and a wide-swing NMOS diode of their own took the sink
gates off the DAC's node, and the copy settled in 209 ns and 279 ns at the
typical and slow corners. The sinks then carried 2% more than the copy at the
fast corner, because at 85 C the unit's VGS is 0.21 V, too little for the
diode's unit and its cascode both to stay in saturation, while the unit
needs about 0.2 V of VDS there (its output conductance is 3/V at 0.12 V).
A cascode bias stacked on a replica unit and cascodes 2 um long left between
1.8% and 2.4%, since the diode is compared with a cascoded copy at another
VDS in every form of this branch.

18. Sink gates switched off the DAC's node
------------------------------------------

The sinks and the NMOS copy now share IMASTER's gate voltage again, so the
input diode's VDS cancels, and a switch opened the sink gates from IMASTER
while HALFEN was high. During the search the DAC then drives only the input
unit, the copy and the cascode-bias taps, and the copy settled in 238 ns and
246 ns at the typical and slow corners (dac_step, extracted array). The NMOS
cascodes are 2 um long, and a wider cascode-bias diode lowers the units' VDS
at the fast corner, where the sink cascodes had only 80 mV and the sinks
carried 0.7% to 1.1% less than the copy. That error is now 0.5% at the fast
corner and below 0.4% at the others (DC runs of the copy_ratio deck with the
inner nodes saved), and every knee margin is at least 59 mV.

19. Sink gates rejoined inside the verify cycle
-----------------------------------------------

With the switch on HALFEN, the floating sink gates still held the voltage of
code 64 when the verify cycle closed the switch. At the fast corner with
72 kOhm the pin jumped from 0.587 V to 0.75 V and had not settled when the
cycle ended, so trim_bound read 3.61% (powerup). The switch now follows
CALEN through the bank's HOLD input, and a clamp holds the sink gates low
while it is open, so the sinks are off for the whole calibration and rejoin
IMASTER once READY rises. The verify cycle is undisturbed, and trim_bound
reads 3.04% there.

20. Bench slips of the drawn array and the drift run
----------------------------------------------------

The first dac_step post script cut its settling window at the instant of the
code change, which lay between two time points, so the window began after
its own start and the measure stopped. The window now starts at the sample
before the change. In the untrimmed deck, a vector made with ``let`` after
the code 64 run was gone once a ``reset`` had started a new plot, and the
``alterparam`` that set the trimmed code read nothing. The value is now kept
in a control variable at once. An input unit 3 um long fed output units
8.5 um long in one trial of the bank, and their threshold difference made the
copy carry 1.6 times the input current at the slow corner against 1.12 at the
fast one, which would have moved every needed code. The input unit and the
taps now have the output unit's length.

21. POR delay at the hot crossings
----------------------------------

RSTN rises 2.47 us after the reference starts at fast_hot_low and 2.56 us at
slow_bcs_hot, against the project's window of 3 us to 10 us, while the cold
crossings take up to 8.55 us (``make crossings``). Three attempts were run
with the por_cycle deck at the four crossings (one drop of 100 us, awake),
each in a copy of the project:

1. The trigger's level-shift diode XTD drawn 1 um wide instead of 16 um in
   total, to raise the trip point most where the threshold is highest. The
   delay ran from 1.88 us (slow_bcs_hot) to 7.00 us (fast_wcs_cold), a ratio
   of 3.7, so the shift widened the spread.
2. XTD drawn 64 um wide in 16 fingers, for less shift. The delay ran from
   2.55 us (fast_hot_low) to 8.98 us (fast_wcs_cold), a ratio of 3.5.
3. A trip level a resistor drop below VDDA, set by a second copy of the
   reference current (rhigh 0.5 um by 250 um), with a PMOS trigger on the
   timing node, so the swing grows with the current and the delay tends to
   R times C. With a pull-down mirrored from VBN the trip node floated high
   before the reference started at fast_hot_low and gave no reset. With an
   added pull-down gated by the timing node, the delay ran from 2.45 us
   (fast_hot_low) to 11.9 us (slow_cold_high).

The spread comes from the reference current, which grows about 3.9 times
from the cold to the hot corners, and from the supply ramp, which keeps
lifting the timing node through the capacitor after the reference starts.
At the cold corners the reference starts earlier in the ramp, so the node
has further to fall. A trip tweak does not remove either cause. A timing
capacitor to VSS, charged by a PMOS copy towards a resistor-set level,
removes the ramp's coupling and is the next design to try. The row stays
open with its best figure of 2.47 us, from the design as built, and the
calibration is unaffected, because the synchroniser and the eight settling
cycles add 10 us after RSTN and the reference settles within 9.2 us at every
crossing.

22. Half-LSB sign in the first model
------------------------------------

The first model/selbias.va added the half-LSB current to the pin, where the
bank sinks it. The block run of the model bench then read the half-LSB
current as -105 nA at the typical corner, and ngspice refused the model's
parameter as out of range. With the sign taken as the bank has it, the model
rounds to the nearest code, and its codes equal the transistors' at the
typical and fast corners. The logic bench, whose loop model was written from
the bank, found the same slip.

23. Clock-gate latch through slang
----------------------------------

Synthesis through slang folded the reset of the clock-gate latch into a NAND
on the clock. The flow then inferred a gating hold miss of -499.8 ns, and the
clock tree stopped with RSZ-0060 after inserting 128 buffers. Yosys' own
reader keeps the latch, which maps onto sg13g2_dllrq_1, and the flow ends with
no violation and a worst slack of 0.104 ns (hold, fast corner).

24. Wake run stalled in sleep
-----------------------------

The wake bench took 14 minutes at the typical corner against 5 to 8 at the
others, and it was the last run of the sign-off to finish. Its time step fell
to 3e-16 s at one clock edge 24.5 us into sleep, with the analog core powered
down and every output steady. An option of 1 Tohm from every node to ground
(rshunt) brought the run to 6 minutes with the same settling time (5.415 us)
and the same held code. The sleep bench, which measures the current asleep,
keeps no such shunt.

25. Delay tables limited to two jobs
------------------------------------

CI builds the tables with one job a core, but sizing/delay.py refused more
than two jobs, a limit left from a shared machine, so the build stopped
before any bench ran. The limit is now eight, one ngspice thread a job, and
the tables build with eight jobs.

26. CI over its time budget
---------------------------

The second CI run on a fresh clone took 30 min 11 s (1811 s), over the
30-minute budget, against 26 min 18 s for the first. The wake benches at tt
and slow, each about 10 minutes on a loaded machine, began some 860 s into
the sign-off and were its tail, and the delay tables and pytest ran alone
with cores idle. Sleep is now requested at 36 us, 6.5 us after calibration
ends at the slowest corner, instead of at 55 us, so the wake run is 19 us
shorter; the tables are built beside the flow and pytest runs beside the
sign-off runs. The wake figures moved by at most 0.06 ns: settling 5.41492,
6.07671 and 4.31078 us at tt, slow and fast (schematic runs of the wake bench
alone, with the held codes 53, 93 and 24), and each run took 3 to 6 minutes
with five other jobs on the machine. CI on a fresh clone of commit 1322bf9
then took 19 min 5 s (1144 s).

27. Overshoot on wake
---------------------

A deck of the reference, the DAC at code 53 and the bank, with 60 kOhm on
ICAL and PD high from 20 us to 30 us, was run with the bias nodes saved
(schematic, tt). On wake the start-up pulled VBP from VDDA to 0.08 V within
0.3 us, while VBPC stayed at VDDA for another 1.5 us, because its feed is a
0.36 uA mirror of the NMOS cascode diode, which itself waits for current
from VBP. The PMOS cascodes were off, so neither leg could answer, VBN rose
only at 31.5 us and the start-up let go late. IMASTER then reached 0.52 V
against 0.28 V, the bank's cascode bias 0.88 V against 0.48 V, and ISNK0
85 uA against 10 uA. The following changes were run in turn in that deck,
with the overshoot of ISNK0 at tt, slow and fast:

1. The start-up pull-down XMS3 0.5 um by 16 um instead of 1 um by 1 um,
   about 2 uA: 158% at tt, 418% at slow.
2. The VBPC feed four times wider, and XMS2 driven by the reference's
   cascode bias instead of VBN, so the start-up lets go once the PMOS
   mirror conducts: 78%, 197% and 1%.
3. A second start-up device XMS4 that pulls VBPC low with VBP: 22%, 87%
   and 0%.
4. XMS2 4 um wide, so it outruns the always-on pull-up at a few percent of
   the bias current: 1.9%, 73% and 0%. At slow the bank was left, because its
   cascode bias is fed from IMASTER and arrives only after IMASTER has risen
   past its operating point, and the sinks followed it for 0.1 us.
5. A wake timer in bank_control holds every output from PD until a 1.5 pF
   capacitor (34 um square), precharged in sleep, has been discharged by a sixteenth of
   the master current, which flows only once the reference and the DAC run:
   0.5%, 1.2% and 0.0%, with the outputs within 2% after 3.9 us, 5.3 us and
   4.5 us at the deck's fixed code.

The design keeps changes 2 to 5. Held lines join their mirrors from their
off rails, so they rise from below. In the whole circuit the trimmed master
current is near 10 uA at every corner, so at slow the timer ran twice as fast
as in the deck and released the outputs 3.3 us after the wake, while VBP was
still recovering. The first sign-off run read an overshoot of 7.4% there
(wake bench, slow, 60 kOhm), and the timer's capacitor went from 34 um to
38 um square.

28. Hold net shorted to its port
--------------------------------

The first bank_control named its internal hold net hold, beside the port
HOLD. SPICE names are not case-sensitive, so the inverter that drives the
internal net drove the port, against the interface inverter of READY, and
the sleep bench read 257 uA at fast. The internal nets are now held and
held_n, and the sleep current is back to 110.7 nA at fast.

29. Start-up load far below the DAC's gates
-------------------------------------------

The startup bench loaded VBP and VBPC with 1.5 pF and 0.5 pF for the DAC,
while the 127 unit gates alone are about 1600 um2, near 10 pF to 15 pF. The
bench now loads the reference with the DAC at code 64 and the bank, through
the interface inverters, and the reference settles in 11.5 us to 11.7 us
(schematic legs, tt and slow) against 20 us.

30. Charging spike of the load sources
--------------------------------------

The first power-up peak read 42777% of the final current at fast with
72 kOhm, from 3.55 mA at the first time point. The run starts from all nodes
at zero, so each 0.35 V load source charged its 1 pF at once. The bench now
starts the load nodes at their source voltages, and the largest output
before READY is a glitch of 34.7% of the final current at a clock edge of
the search, 2.8 uA for a few nanoseconds.

31. POR delay after a 1 us drop at fast
---------------------------------------

With the new start-up, the reference restarts sooner after a 1 us supply
drop, and RSTN rose 2.78 us after it at fast, against the project's 3 us
(por_cycle, awake). A timing capacitor of 48 um square gave 3.50 us there
and 7.52 us at slow, but 10.02 us at the crossed corner fast_wcs_cold,
beyond 10 us. At 47 um square the crossed corners read 2.75 us
(fast_hot_low) to 9.60 us (fast_wcs_cold), so the row of the crossings
stays open on its low side only, as in note 21.

32. Time steps too small with the drawn core
--------------------------------------------

With the extracted leaves two runs stopped on a time step too small. One
mismatch sample of comp_trip at slow (sample 13) stopped at the end of an
evaluation pulse on the input node, and the wake run at tt stopped at a clock
edge 18 us into sleep, on the branch of a load source that then carries
femtoamperes. The comparator deck now has 1 Tohm from every node to ground,
as the wake deck has, and the wake deck an abstol of 10 pA. With these
options the comparator sample ran through its whole search, and the wake run
at tt ran past 60 us, beyond the instant where it had stopped. A schematic
run of the comparator's 60 samples then stopped at two others (slow, samples
12 and 17) in the same place, and both ran through with the time step held
to 2 ns, which made a sample about a quarter slower (90 s against 72 s).

33. CI over its time budget with the extracted core
---------------------------------------------------

CI on a fresh clone of commit bc37bfc took 33 min 55 s, with other runs on
the machine for part of it, and on commit 3cd527b 28 min 36 s, against
19 min 5 s before the split and the 25-minute budget. One power-up run at tt with
60 kOhm, started side by side under the same load, took 187 s on the design
before the split, 201 s on the split schematics and 356 s with the four
drawn leaves extracted. The extracted leaves hold every finger and every
dummy as a device of its own, so the bank mirror's 20 devices become 164 and
the reference legs' 9 become 155. The whole-circuit benches are the longest runs of
the sign-off, so the time grows with them.

The whole-circuit benches of selbias and crossings now simulate the drawn
leaves with every group of exactly parallel fingers merged into one device
and the shorted dummies dropped (``make merged``, layout/merge_fingers.py on
the netlists of ``signoff extract``). The four leaves of commit 2be2861 fell
from 565 devices to 51. On that commit, with KLU in both runs (note 37), a
power-up at tt with 60 kOhm took 70 s against 212 s and ended on the same
code with error_pct within 0.005 points, and a sleep run at fast read
110.53 nA against 110.54 nA. The power-up deck stops at
58 us instead of 70 us, and the model's calibrations at 38 us, because their
figures are read by then.

34. Input unit at the copies' W/L
---------------------------------

The NMOS sink and copy units grew from 39.6 um by 8.5 um to 52.8 um by
11.33 um against the sink to copy ratio, and the input unit was to shrink at
the same W/L so that IMASTER keeps its load. In the kit's model a long,
narrow finger carries more current per square than a short, wide one, so an
input unit of 6 um length at the copies' W/L made each copy carry 1.43, 1.59
and 1.30 times the master current at tt, slow and fast, which would have
moved every code by 30% to 40%. The gm/ID tables are drawn at 2 um width and
do not show it. The input unit is now 27 um by 6.5 um in two wide fingers,
sized in simulation to reach the copies' VGS at 10 uA, and a copy carries
1.002, 1.024 and 0.995 times the master current.

35. IMASTER load with the larger units
--------------------------------------

The first cut of the larger units kept the cascode-bias taps and the wake
timer at 8.5 um length and widened them against the smaller input unit.
IMASTER then carried about 15% more gate capacitance, and mirror_settle read
276.5, 251.7 and 245.4 ns against 231.9, 227.6 and 207.3 ns. The taps now
have the input unit's length (9.2 um by 6.5 um), and mirror_settle reads
274.0, 237.2 and 216.4 ns. At tt it stays about 42 ns above its old value,
partly because the input unit runs at a lower gm/ID.

36. Comparator pair four times larger
-------------------------------------

An input pair of 24 um by 4 um (four times 12 um by 2 um) with 3.7 um by
4 um kick devices lowered the comparator's three-sigma offset from 4.64,
4.56 and 4.74 mV to 2.48, 2.24 and 3.17 mV at tt, slow and fast (20
samples, extracted core). The gates then take about four times the kick at
each clock edge, and the INN network and the pin decay it with different
time constants (233 ns against 145 ns at slow), so on nominal devices the
drawn core tripped at -0.04, +0.21 and -0.33 mV, and no kick width brought
all three corners within 0.1 mV. The pair also adds about 0.2 pF to the
calibration pin. With the larger bank units, pin_residual read 0.211 step
at tt against its 0.2 limit (dac_step, extracted mirror), so the pair stays
at 12 um by 2 um in this release. A larger pair needs kick devices that
cancel both edges or an INN network whose time constant tracks the pin's.

37. Wake run stalled with KLU at fast
-------------------------------------

With ``.option klu`` in the whole-circuit decks and the larger bank units,
the wake run at fast made no progress after 19 minutes of processor time,
where the same deck with ngspice's default solver ran in 89 s and read an
overshoot of 0.00% and a settling time of 5.59 us. On Magic's netlists of
the same leaves the KLU run stalled as well (no result after 15 minutes of
processor time), so the merge is not the cause. Before the bank change the
KLU run at fast took 86 s. The decks are back on the default solver,
which costs about a sixth of the whole-circuit run time.

38. Wake release ahead of VBP at the crossed corners
----------------------------------------------------

With the wake bench added to the crossings configuration, the design of
commit 8a9fa13 read a wake overshoot of 9.94% at fast_wcs_cold (ff, -20 C,
1.08 V, wcs resistors, 60 kOhm, code 97) and 8.90% at slow_cold_high,
against the 10% row. A copy of the deck with the bias nodes saved showed the
cause. The start-up pulled VBP to 0.611 V, 43 mV below its final 0.654 V,
and the reference's diode restored it with a time constant of about 1.2 us.
The wake timer, discharged by a tap on the trimmed IMASTER, released the
hold 2.95 us after SLEEP fell, with VBP 11.1 mV and VBPC 31.5 mV low, so
every output joined a DAC current about 10% high. The timer is now
discharged by one finger of the reference's M1 on VBN (5.35 um by 4 um), an
eighth of the reference current, so its delay scales with the current that
restores VBP. The hold is then released after 4.86 us with VBP 2.2 mV and
VBPC 8.2 mV low, and the overshoot reads 1.60%. A copy 3.2 um wide carried
about a quarter of the current of an 8 um copy at that corner and released
only after 11.1 us, so the copy keeps M1's finger width. A VBN copy in
series with the IMASTER tap released after 8.7 us, because two devices in
series lose current in weak inversion.

39. PMOS units four times larger
--------------------------------

The PMOS input, source and calibration units grown four times in area at
the same W/L (61.6 um by 5.66 um) put about 5 pF more gate on VGP, whose
pole lies in series with the DAC's in the calibration copy's path.
mirror_settle read 364 ns with RANGE low and 424 ns with RANGE high at tt
(dac_step, schematic), against the locked 350 ns. Three times the area
(53.4 um by 4.9 um) met the leaf's rows on the drawn mirror (338 ns and
330 ns at tt), but array_settle read 354 ns at slow_cold_high and 394 ns at
fast_wcs_cold (crossings configuration, extracted mirror). The units are
now twice their former area (43.52 um by 4 um), which reads 302 ns and
339 ns at those crossings.

40. Comparator input lost at a clock edge in the co-simulation test
-------------------------------------------------------------------

With the range cycles in the logic, the co-simulation smoke test's cases
with an alternating comparator ended one bit wrong (84 against 85, and 40
against 42). The deck's cmp source changed at the same instant as the
falling clock edge. d_cosim takes the input changes of one timestep in
order, and when an earlier change produces an output it shortens the
timestep and drops the later inputs, whose new values it has already
recorded, so the cmp change was never seen. The test deck's cmp wave now
changes 0.25 us after each clock edge, which gives the same decisions. The
whole-circuit benches were not checked for the same hazard, which needs a
comparator output in the same timestep as a clock edge that changes a logic
output.

41. Trip point of the larger pair followed the reference network
----------------------------------------------------------------

The comparator pair grown four times (24 um by 4 um) takes about 410 fC
from each gate at the clock edge, and the kick devices return only part of
it. The first cut kept the rhigh resistor and the MIM capacitor on INN and
cut the kick devices to 2.4 um by 4 um so that the pin could carry the
pair, and the drawn core tripped at +1.21 mV at slow and -0.42 mV at fast.
The trip point followed the difference between the kick on the pin, whose
2 pF does not move with the corners, and the kick on INN, whose MIM
capacitor moves by 10% and whose rhigh resistor by 35% to 40%. At slow it
moved 0.85 mV for each um of kick width. INN now has an rppd resistor of
the same 58.6 kOhm and an NMOS capacitor in inversion (10 um by 17.9 um,
2.11 pF), which move by about 9% and 3% over the corners. With kick devices
of 2.4 um the core then tripped within 0.16 mV at every corner, but
pin_residual read 0.1998 step at fast_wcs_cold, so the kick devices are
1.2 um by 4 um, a twentieth of the pair. The one-contact kick finger failed
M1.d and V1.c1 until each clock via got its own Metal1 pad.

42. Wake settling against its 3 us goal
---------------------------------------

On wake with the code held, the outputs settled to 2% in 4.60 us, 5.56 us
and 5.73 us at tt, slow and fast_hot_low, against the project's goal of
3 us. The reference's cascode bias VBNC was fed from VBP by two DAC units,
so on wake it lagged VBP and held the legs' currents low. The start-up
lets go when VBNC rises, so it let go late at the cold corners (VBP 20 mV
to 50 mV below its final value) and early at the hot ones (VBP up to
240 mV above it). From either side the reference recovers with a time
constant near 1 us, set by the 15 pF on VBP. A feed of 8 units, a start-up
pull on VBP twice as wide and a wake timer capacitor 30 um square brought
the worst settling to 5.42 us (slow_cold_high) with the overshoot at most
4.09%, but the reference then started later when cold, and the POR's
release read 10.02 us to 10.09 us after the reference starts at
fast_wcs_cold, against at most 10 us. That change was not kept. The
start-up's release moves with temperature and supply, because its pull-up
XMS1 is a fixed PMOS current while the reference current rises with
temperature, so the goal stays open after the three attempts recorded as
Wake settling, attempts 1 to 3.

43. Sleep request lost in the wake bench
----------------------------------------

With the coarse range, calibration ends at 37.5 us at fast_wcs_cold, and the
wake bench requested sleep at 38 us, on a falling clock edge. pd never
rose, and the run reported a core that was not powered down. Note 40 gives
the mechanism. The bench now requests sleep at 41.25 us and wakes at
71.25 us, both 0.25 us after a clock edge, and the wake figures moved by
less than 7 ns.

44. Held outputs kicked by the range unit's gate
------------------------------------------------

The first range switch XSR_G was 4 um by 0.13 um, as the sinks' gate switch.
When RANGE rose at fast, the range unit's 1.5 pF gate, clamped at 0 V, took
its charge from IMASTER within 0.25 ns. IMASTER and, through the cascode-bias
taps, VBNC dipped by 10 mV to 13 mV, and the charge of the held sinks'
internal nodes gave a current spike of about a nanosecond into the outputs,
up to 15.6 uA (189% of the final output at 72 kOhm) against the 110% row
early_peak. The switch is now 0.5 um by 1 um, so the gate charges in about
10 ns, and early_peak reads at most 34.2%. A 1 um by 0.5 um switch still
gave spikes of 2.7 uA to 2.9 uA.

45. Time step too small in the power-up run at slow
---------------------------------------------------

With the range and the larger comparator, the power-up run at slow with
48 kOhm stopped at 33.6 us, near the end of the verify cycle, on a time step
of 2.5e-20 s, on the merged extracted core, where the same deck on the
schematic ran through. The power-up and model decks now carry the wake
deck's options against it (1 Tohm from every node to ground and an abstol of
10 pA, note 32), and the run ends on code 112 with loop_error_lsb 0.51.

46. Calibration copy ringing with RANGE high at slow
----------------------------------------------------

With RANGE high, the dac_step bench at slow read 375 ns to 386 ns on the
drawn mirror, whatever the range switch's width (0.5 um to 2 um), against
350 ns. The steps of that bench give outputs of 1.7 uA to 3.4 uA there, a
fifth of the smallest specified, where the input unit runs with 58 mV across
it and the cascode biases, fed from taps of the output current, settle in
about 400 ns, so the copy overshoots by 1 to 3 steps and rings. Other
cascode sizes moved the figure between 278 ns and 391 ns and lengthened the
settling with RANGE low. The slow corner's search never sets RANGE (its
full-gain codes are 75 to 116), and neither do the cold crossed corners, so
the rows with RANGE high are judged at tt and fast and at the two hot
crossed corners, where the search sets it, and read 222 ns to 267 ns.
