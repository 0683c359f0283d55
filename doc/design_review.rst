.. =============================================================================
.. design_review.rst : findings of the plan review and their coverage
.. =============================================================================

Design review
=============

1 Findings
----------

The plan was reviewed before design, and a second reading of the plan and the
specification followed. Every finding below held for the plan or the design
as it was then, and is covered by the test or run named in the last column.
Each was fixed in the design or its measurement, except DR-24, whose fix
column gives the reason. DR-23 was recorded without a fix and is fixed
under DR-25. Runs are benches of ``signoff run signoff/selbias.toml``, whose
rows give the figures, and tests are pytest cases under ``tests/``.

The following table lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The bank's cascode bias fed from the untrimmed reference grows 3.4
       times from slow to fast and pushes the output cascodes into triode at
       the fast corner, so calibration makes ICAL exact and the outputs land
       3% to 8% low.
     - serious
     - The cascode-bias diodes are fed from quarter-unit taps of the master.
       The knee of every output is measured at the trimmed code.
     - bench ``knee``, rows ``sink_knee`` and ``source_knee`` (48 kOhm and
       72 kOhm at every corner, so fast with 72 kOhm and slow with 48 kOhm)
   * - DR-2
     - With the half-LSB sink on, a perfect search leaves the pin up to 1 LSB
       below VREF, so a 0.5 mV comparator error fails the 1 LSB row.
     - serious
     - A verify cycle at the final code with the half-LSB sink off follows
       bit 0, and loop_error_lsb is read at its end.
     - rows ``function_typical`` and ``function``;
       ``test_powerup_without_verify_cycle_fails`` and the cosimulation test
       ``test_sar_cosim.py``
   * - DR-3
     - At the slow corner the ramp ends at 1.08 V, so a crossing of the node
       is not found.
     - moderate
     - The start instant is 10 us x 1.08 V/vdd, from the source definition.
     - row ``cal_time``; ``test_powerup_known_answer``
   * - DR-4
     - vlnggen names its library after a .v argument, so a build from .sv
       files writes a library with an empty name.
     - moderate
     - The build rule renames the library to a fixed name and fails if it is
       missing.
     - ``make cosim``; every full-circuit bench and ``test_sar_cosim.py``
   * - DR-5
     - A POR capacitor charged by the reference is not cleared by a supply
       drop, so RSTN never falls on the next ramp.
     - serious
     - The capacitor runs from VDDA to the trigger input and an NMOS copy of
       the reference discharges the node.
     - bench ``por_cycle``, project row ``por_reset_after_drop``
   * - DR-6
     - With M2's drain uncascoded the reference alone takes 12%/V to 16%/V of
       the 20%/V supply sensitivity.
     - serious
     - Low-voltage NMOS cascodes sit on M1 and M2.
     - row ``supply_sens``
   * - DR-7
     - In sleep M2 alone stands behind the pulled-up VBP and leaks 180 nA to
       360 nA at the fast corner.
     - serious
     - Every leg whose drain is pulled up keeps a second off device.
     - row ``sleep_current``
   * - DR-8
     - In moderate inversion the spread is about 3.7, so the needed codes run
       from 20.5 to 123 and the accuracy budget reaches 7.07%.
     - serious
     - M1 and M2 run at gm/ID 25 or more and I0 is set from the corner runs.
       The spread still came out at 3.8 (failure note 3), so the lowest code
       is 21.
     - bench ``untrimmed`` (the code needed at each corner and RBIAS), rows
       ``untrimmed_spread`` and ``trim_bound``

The following table lists the findings of the second reading.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-9
     - The accuracy goal counts rounding only where the nine nominal runs
       land, so a mismatch shift of the ideal code or a dead half-LSB sink can
       hide an error above 8%.
     - serious
     - A project row takes half a step of the final code plus the largest
       output distance from the verified pin current, and a goal adds the
       mismatch terms to it. Another row holds the half-LSB current to 0.4 to
       0.6 of a step.
     - rows ``trim_bound`` and ``half_lsb``, goal ``bound_with_mismatch_pct``
   * - DR-10
     - copy_ratio at code 64 measures mismatch at 22 uA where the trimmed
       outputs carry 8.3 uA at the fast corner, and at 6.6 uA where they carry
       12.5 uA at the slow corner.
     - serious
     - The bench finds the corner's own codes for 48 kOhm and 72 kOhm and
       reports the larger error of the two.
     - rows ``copy_ratio_sink`` and ``copy_ratio_source`` (20 samples)
   * - DR-11
     - A short supply loss during sleep leaves about 0.35 V on the POR
       capacitor, so the node stays below the trigger threshold on the next
       ramp and reset is never asserted.
     - serious
     - A supply-loss clear is added. A small capacitor charged from VDDA
       through an NMOS holds its charge when VDDA collapses, and the inverter
       that it supplies then turns on a bridge that empties the timing
       capacitor and pulls the trigger low.
     - bench ``por_cycle`` asleep and awake with drops of 1 us to 100 us, row
       ``por_reset_after_drop``

The following table lists the findings of the review of the schematic at
every corner and of the plan's later parts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - At the slow corner 3 of 20 mismatch samples need code 128.17 for
       48 kOhm, beyond the DAC, because RS (0.5 um by 4.6 um) gives I0 a
       sigma near 4%.
     - serious
     - RS is 2 um by 21.2 um, 18 times the area, with its length trimmed so
       that the slow corner at 48 kOhm still needs about code 119. copy_ratio
       prints the code that each sample needs (needed_48k, needed_72k).
     - bench ``copy_ratio`` with 20 samples at every corner, row ``top_code``
   * - DR-13
     - The comparator remembers its last decision over about 0.04 mV at the
       slow corner, and a bisection that follows the last decision alone
       leaves a clear bracket of 0.33 mV against 0.1 mV in 3 of 20 samples.
     - moderate
     - The trip search places clear trials on both sides of a mixed zone and
       prints the zone's width. A project row holds it to 0.1 mV.
     - bench ``comp_trip`` with 20 samples at every corner, rows
       ``comp_offset`` and ``comp_memory``
   * - DR-14
     - The sink to copy ratio reads 3.73% at three sigma at the typical
       corner against its 2.5% budget, so the bound with mismatch reads 7.57%.
     - serious
     - The NMOS and PMOS units have twice their area at the same density, the
       NMOS cascodes are 2 um long, and the sinks and the NMOS copy share one
       gate voltage, so the input diode's own VDS cancels. The cascode bias
       diode is wider, which lowers the units' VDS at the fast corner, where
       the sink cascodes were nearly in triode. Notes 15 to 19 of the
       design failures give the attempts.
     - bench ``copy_ratio`` with 20 samples at every corner, rows
       ``copy_ratio_sink`` and ``copy_ratio_source``, goal
       ``bound_with_mismatch_pct``, bench ``knee``
   * - DR-15
     - A continuous model comparator flips within a clock period, so the
       model's search oscillates.
     - serious
     - The model's threshold output is sampled by an XSPICE d_dff clocked by
       CMPCLK between the model and the logic, as the SR latch holds its
       decision. The Icarus model decides on the rising edge of cmp_clk and
       holds, and sar_bench checks that cmp changes only 2 ns after that
       edge.
     - bench ``model`` (row ``model_code``), bench ``sar_bench`` (rows
       ``logic_failures`` and ``logic_checks``)
   * - DR-16
     - A settling row on a one-step code change cannot fail, and the
       calibration copy settled within 0.1 step of a 32-step change in
       311 ns, 345 ns and 252 ns, close to the 350 ns row.
     - serious
     - The sink gates leave IMASTER while CALEN is high, so during every
       decision the DAC drives only the input unit, the NMOS copy and the
       cascode-bias taps. The bench steps the code 64 to 32 and back, with
       CALEN and HALFEN high as in the search, and also prints the pin's
       residual 950 ns after the step with 72 kOhm, 2 pF and the comparator.
     - bench ``dac_step`` on the extracted array, rows ``array_settle`` and
       ``pin_residual``
   * - DR-17
     - The PMOS-only array has no N+ outside a well, so LU.b reads zero
       violations on any drawing, and tests that bracket only the Metal1
       limit pass a script with the wrong Metal2 to Metal5 limits.
     - moderate
     - The rule script prints the shapes it measured for each rule and prints
       no violation count for a rule with nothing to measure, so its row
       stays unmeasured. Its tests lie on both sides of every limit and tier.
     - bench ``rules`` on the drawn array and the routed SAR, whose 1371 N+
       areas and 11 substrate ties LU.b measures, rows ``metal_space`` and
       ``latchup``, tests in tests/test_rules.py
   * - DR-18
     - With RS enlarged, the threshold mismatch of M1 and M2 still gives I0
       about 1%, and the code needed at the slow corner with 48 kOhm reaches
       127 at three sigma.
     - moderate
     - M1 and M2 are 42.8 um by 4 um and 171.2 um by 4 um, four times their
       area at the same density.
     - bench ``copy_ratio`` with 20 samples at the slow corner, row
       ``top_code`` (mean plus three sigma of needed_48k, at most 125)
   * - DR-19
     - The comparator, pulse, POR and interface inverter sizes rest on no
       delay table from the kit.
     - moderate
     - sizing/delay.py extracts inverter and latch delays against width and
       load at the three corners, and those sizes cite it.
     - ``make tables``, tests in tests/test_delay.py
   * - DR-20
     - The untrimmed drift of 74% to 85% over temperature means that a
       trimmed output moves about 0.6%/K after calibration, and no figure
       shows it.
     - moderate
     - The untrimmed bench runs each corner's trimmed code for 60 kOhm at
       -20 C, 27 C and 85 C and prints drift_after_trim_pct_per_k.
     - bench ``untrimmed``, row ``drift_after_trim``

The following table lists the cases found while building the model, the logic
benches and the flow. Each was met in a run named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-21
     - The first model added the half-LSB current to the pin, where the bank
       sinks it, so the model's search truncated and ended one code below
       the transistors (52 against 53 at the typical corner with 60 kOhm).
       A difference of one code still meets model_code, so the row alone
       would not show it. The block run read the current as -105 nA and the
       model refused it as out of range.
     - moderate
     - The model subtracts ihalf while HALFEN is high, and the block run
       measures it as the copy current less the copy current with HALFEN
       high. The parameter's range refuses a negative value.
     - bench ``model`` (equal codes at the typical and fast corners), bench
       ``sar_bench``, whose loop model sinks the half step
   * - DR-22
     - Synthesis through slang folded the reset of the clock-gate latch into
       a NAND on the clock, which gave an inferred gating hold miss of
       -499.8 ns and stopped the clock tree with RSZ-0060.
     - moderate
     - Yosys' own reader keeps the latch, which maps onto sg13g2_dllrq_1
       with clk on its gate. The SDC writes the gate's setup and hold as a
       data check, since OpenSTA infers none on a gate that drives a port.
     - bench ``sar_flow``, rows ``flow_violations`` and ``flow_slack``
   * - DR-23
     - On wake the outputs overshoot to about 4 to 9 times their final
       current for about 1 us before settling, and no row bounds it.
     - moderate
     - None in this release. The wake settling row is met, and the datasheet
       gives the overshoot so that a load that cannot take it waits for it
       to pass.
     - bench ``wake``, datasheet section 4
   * - DR-24
     - The model ends one code below the transistors at the slow corner with
       48 kOhm and 60 kOhm (115 and 92 against 116 and 93), because the DAC
       and the copy carry about 0.5% less at code 116 than I0 x code / 64.
     - minor
     - None. The row allows one code, and the model keeps the linear DAC of
       its definition. A gain term from a second block code would remove
       the difference.
     - bench ``model``, row ``model_code``

The following table lists the findings of the review of the landed design
and of the plan of the second stage, which starts at DR-25. DR-29 and DR-30
concern the PTAT output and the new search on wake, which are not built yet,
and are listed in the pending list until they are.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-25
     - On wake the start-up pulls VBP far below its operating point while
       VBPC, whose feed waits for current from VBP, keeps the PMOS cascodes
       off, so every output overshoots to about 8.5 times its value at tt
       (85 uA in ISNK0).
     - serious
     - The start-up pulls VBPC with VBP and lets go at a few percent of the
       bias current, the VBPC feed is four times wider, and a wake timer in
       bank_control holds every output until its capacitor has been
       discharged (Design failures, note 27). The timer now tracks the
       reference current (DR-31).
     - bench ``wake``, rows ``wake_overshoot`` and ``wake_settle`` at every
       corner, on the extracted legs, mirror and comparator core
   * - DR-26
     - In reset and the first logic state the outputs follow the start-up
       and the reset code, and during the search the sources follow every
       trial code, up to 3.1 times their final value at fast with 72 kOhm.
     - serious
     - One hold covers the four sinks and the two sources, asserted while
       READY is low, with a transmission gate and a clamp to VDDA on the
       source gates. ICAL and the PMOS input branch stay on VGP.
     - bench ``powerup``, row ``early_peak`` at every corner and RBIAS
   * - DR-27
     - A disabled output that leaves its unit on the shared gate line moves
       charge on it and every running output with it.
     - serious
     - bank_mirror brings every unit gate and output cascode gate out on its
       own port, so each output can get its own switch. The enables are not
       built yet.
     - pending list, until the enables are built
   * - DR-28
     - VBP kept near its operating point through sleep puts about 2 uA on the
       sleep current at fast, against 200 nA.
     - serious
     - No wake fix keeps a bias line live in sleep. Every new path (the
       timer's discharge, the VBPC pull of the start-up) has two off devices
       in sleep.
     - bench ``sleep``, row ``sleep_current``


The following table lists the findings of the review of the second stage as
landed and of the plan of the third stage that this release covers. DR-33
and DR-37 concern the parked DAC units and the active current, which are not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-31
     - ff devices at -20 C and 1.08 V with wcs resistors: the wake timer,
       discharged by a tap on the trimmed IMASTER, releases the hold while
       VBP is 11 mV low, and every output peaks 9.9% to 12.9% over its
       final value.
     - serious
     - The timer is discharged by one finger of the reference's M1 on VBN,
       so its delay scales with the current that restores VBP (Design
       failures, note 38).
     - bench ``wake`` in the crossings configuration, rows
       ``wake_overshoot`` and ``wake_settle`` at its four crossings and at
       the three corners, goals ``wake_overshoot_worst_pct`` and
       ``wake_settle_worst_us``
   * - DR-32
     - The bound with mismatch reads 7.16% against the 7% goal, from 2.91%
       at fast with 72 kOhm (code 20), a comparator three sigma of 4.74 mV
       and a sink ratio three sigma of 3.45% at slow.
     - serious
     - The coarse range keeps every power-on search on nominal devices at
       code 40 or above (DR-36, DR-38). The NMOS sink and copy units are
       1.8 times their area at the same W/L (notes 34 and 35), the PMOS
       units twice their area (note 39), and the comparator's pair and
       kick devices four times (note 41).
     - row ``search_code``, bench ``copy_ratio`` with 20 samples at every
       corner in the range that its search takes, rows ``copy_ratio_sink``
       and ``copy_ratio_source``, goals ``bound_with_mismatch_pct`` and
       ``bound_with_mismatch_stretch_pct``
   * - DR-34
     - Magic's netlists of the drawn leaves hold every finger and dummy as a
       device, so the whole-circuit benches take about 1.8 times as long
       and CI exceeds its time budget.
     - moderate
     - The whole-circuit benches simulate the extracted leaves with exactly
       parallel fingers merged and shorted dummies dropped, and the power-up
       and model runs stop once their figures are read (note 33). KLU is not
       used, because it stalled the wake run at fast (note 37).
     - CI wall time (README, section 3), tests in
       tests/test_merge_fingers.py, every whole-circuit bench
   * - DR-35
     - Growing the PMOS units alone leaves a bound of about 5.5% at code 40
       against the 5% goal.
     - serious
     - The NMOS sink and copy units grow as in DR-32 and the comparator's
       pair four times. The PMOS units grow only twice, because four and
       three times their area put the VGP pole past the settling rows
       (note 39).
     - rows ``mirror_settle``, ``array_settle`` and ``copy_ratio_sink``,
       goal ``bound_with_mismatch_stretch_pct``
   * - DR-36
     - A range unit switched in its drain keeps its gate on IMASTER, which
       then carries 1.7 pF to 2.6 pF more, and mirror_settle comes to
       322 ns to 367 ns with RANGE low.
     - serious
     - The range unit's gate is switched, joined to IMASTER while RANGE is
       high and clamped to VSS while it is low. The switch is weak, so the
       held outputs take no kick when the unit joins (a spike of 189% of
       the final output at fast with a 4 um switch).
     - rows ``mirror_settle`` (RANGE low), ``mirror_settle_range`` and
       ``array_settle_range`` (RANGE high), ``early_peak``; fault
       ``half_lsb_range`` on row ``half_lsb``
   * - DR-38
     - A range decision on every new search on wake delays READY past
       20 us at the slow corner.
     - serious
     - Only the power-on search decides RANGE, which is held through sleep
       with the code. The new search on wake is not built yet and will keep
       the held RANGE.
     - bench ``sar_bench`` (RANGE held through sleep and wake, decided on
       both sides of the boundary and with the comparator undecided), fault
       ``range_sense``
