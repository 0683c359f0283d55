# selbias

selbias is the trimmed master bias generator of an SG13G2 wearable sensing chip. A constant-gm beta multiplier (K = 4, rhigh source resistor) makes a reference current, a 7-bit binary DAC of unit PMOS mirrors scales it into the master current, and a wide-swing cascode mirror bank copies the master into four NMOS sinks, two PMOS sources and a calibration copy. After every power-on a SAR in SystemVerilog trims the DAC until the calibration copy develops VREF (0.6 V) across the external resistor RBIAS, so every output lands on 0.6 V/RBIAS. The code is held through sleep, and the analog core wakes in microseconds without a new calibration. Every device is sg13_lv from the IHP SG13G2 PDK, and the supply range is 1.08 V to 1.32 V over -20 C to 85 C.

```
 VDDA ──┬────────────────┬──────────────────────┬──────────────────────┐
   ┌────┴─────┐ VBP,VBPC ┌┴──────────────┐IMASTER┌┴─────────────────┐ ISRC0,1 ──> front end, ADC
   │ ref_core │─────────>│ trim_array    │──────>│ bank             │ ISNK0..3 ──> front end, ADC
   │ K=4,rhigh│          │ trim_switch   │ HALF─>│ wide-swing casc. │ ICAL ─┬──> RBIAS pin
   └──┬───────┘          └──────^────────┘       └──────^───────────┘       │
      │ IPOR              CODE[6:0]         PD, CALEN, HALFEN               │
   ┌──┴──┐ RSTN ┌───────────────┴────────────────────────┴─┐ CMP ┌──────────┴─┐
   │ por │─────>│ sar (SystemVerilog, d_cosim + Verilator) │<────│ comparator │<── VREF
   └─────┘      └──────────────────────────────────────────┘────>│ StrongARM  │
                                                           CMPCLK └────────────┘
```

## 1 Results

The following table gives the figures of `signoff run signoff/selbias.toml` on commit 14466b1, run on its own outside CI with four cores (`.ci/run` runs the same configuration through `make test`). In the whole-circuit and block benches the four drawn leaves (trim array, reference legs, bank mirror and comparator core) are the netlists extracted from their layouts with their parallel fingers merged (`make merged`), every other block is its schematic, and the logic is co-simulated. The last column names, for every row, the netlist it ran on: "merged extracted core" where the bench holds all four drawn leaves, or the merged extracted leaves it holds. Rows marked model compare the Verilog-A model of the loop with the transistors, rows marked RTL simulate logic/sar.sv in Icarus, and rows marked routed layout read the SAR after the OpenROAD flow. Each figure is the worst over the run's corners (tt, slow and fast) and RBIAS values unless a corner is named. The mismatch rows take 20 samples at each of the three corners.

| Figure | Limit | Result | Where | Netlist |
|---|---|---|---|---|
| Calibration distance at typical (loop_error_lsb) | at most 1 LSB | 0.06 LSB | tt, 60 kOhm | schematic, merged extracted core |
| Calibration distance (loop_error_lsb) | at most 1 LSB | 0.51 LSB | slow, 48 kOhm | schematic, merged extracted core |
| Trimmed output error, nominal devices (error_pct) | at most 7% | 1.49% | fast, 72 kOhm | schematic, merged extracted core |
| Half a step plus copy error (bound_pct, own row) | at most 7% | 1.65% | fast, 72 kOhm | schematic, merged extracted core |
| Final code of the power-on search, nominal devices (search_code, own row) | at least 40 | 40 | fast, 72 kOhm, RANGE high | schematic, merged extracted core |
| Largest output before READY, of its final value (early_peak, own row) | at most 110% | 34.2% | fast, 72 kOhm | schematic, merged extracted core |
| Comparator trip point, three sigma | within 42 mV (stretch) | -2.99, -3.05 and -3.31 mV | tt, slow, fast | schematic, merged extracted comparator core |
| Comparator memory zone (own row) | at most 0.1 mV | 0.020 mV | slow | schematic, merged extracted comparator core |
| Sink to copy ratio, three sigma | within 7% (stretch) | -2.36%, -2.46% and -2.01% | tt, slow, fast | schematic, merged extracted trim array, ref legs and bank mirror |
| Source to copy ratio, three sigma | within 7% (stretch) | -1.27%, -1.35% and -1.32% | tt, slow, fast | schematic, merged extracted trim array, ref legs and bank mirror |
| Code needed at 48 kOhm, mean plus three sigma (own row) | at most 125 | 117.9 | slow | schematic, merged extracted trim array, ref legs and bank mirror |
| Accuracy goal, trimmed error plus mismatch | at most 7% | 4.51% | all corners | schematic, merged extracted core |
| Accuracy goal, bound plus mismatch (own goal) | at most 7% | 4.67% | all corners | schematic, merged extracted core |
| Accuracy goal, bound plus mismatch, stretch (own goal) | at most 5% | 4.67% | all corners | schematic, merged extracted core |
| Calibration time from the ramp crossing 1.08 V | at most 60 us | 25.5 us | tt and slow | schematic, merged extracted core |
| Wake settling to 2%, code held | at most 10 us | 5.56 us | slow | schematic, merged extracted core |
| Wake settling to 2%, code held (own goal) | at most 3 us | 5.56 us, open | slow | schematic, merged extracted core |
| Wake overshoot, largest output over its final value (own row) | at most 10% | 1.18% | slow | schematic, merged extracted core |
| Analog supply current asleep | at most 200 nA | 115 nA | fast | schematic, merged extracted core |
| Supply sensitivity, 1.08 V to 1.32 V | at most 20%/V | 3.06%/V | fast | schematic, merged extracted core |
| Analog supply current less the outputs | at most 80 uA | 51.5 uA | tt, 60 kOhm | schematic, merged extracted core |
| Reference start-up to 2% | at most 20 us | 11.7 us | tt | merged extracted ref legs, trim array and bank mirror |
| Reference current at the end of the start-up run (own row) | at least 1 uA | 1.68 uA | slow | merged extracted ref legs, trim array and bank mirror |
| Start-up injection once running | at most 1% | 0.022% | fast | merged extracted ref legs, trim array and bank mirror |
| Reference loop gain | at most 0.8 | 0.48 | fast | merged extracted ref legs |
| Reset after a supply drop of 1 us to 100 us (own row) | at least 3 us | 4.70 us | fast | merged extracted ref legs, schematic POR |
| RSTN release after the reference starts (own row) | 3 us to 10 us | 3.25 us to 7.12 us | fast to slow | merged extracted ref legs, schematic POR |
| Half-LSB sink in steps (own row) | 0.4 to 0.6 | 0.54 to 0.55 | all corners, RANGE high at fast | schematic, merged extracted trim array, ref legs and bank mirror |
| Sink and source compliance margin (own rows) | at least 0 V | 54 mV | fast, 48 kOhm | schematic, merged extracted trim array, ref legs and bank mirror |
| DAC settling, code 64 to 32 and back (array_settle) | at most 350 ns | 269.3, 244.7 and 293.9 ns | tt, slow, fast | extracted trim array, other blocks schematic |
| Pin residual 950 ns after the step (own row) | at most 0.2 step | 0.172 step | tt | extracted trim array, other blocks schematic |
| Reference start-up, drawn legs (legs_startup) | at most 20 us | 11.63, 11.52 and 11.08 us | tt, slow, fast | extracted ref legs, other blocks schematic |
| DAC settling, drawn mirror, RANGE low (mirror_settle) | at most 350 ns | 290.3, 262.3 and 307.9 ns | tt, slow, fast | extracted bank mirror, other blocks schematic |
| DAC settling, drawn mirror, RANGE high (mirror_settle_range, own row) | at most 350 ns | 221.5 and 267.3 ns | tt, fast | extracted bank mirror, other blocks schematic |
| Comparator trip point, drawn core, nominal devices (core_trip) | within 0.5 mV | -0.078, -0.205 and -0.034 mV | tt, slow, fast | extracted comparator core, other blocks schematic |
| Wide-metal spacing violations, own script (own row) | 0 | 0 | four drawn leaves and routed SAR | drawn and routed layout |
| LU.b violations, own script (own row) | 0 | 0 | four drawn leaves and routed SAR | drawn and routed layout |
| Model against transistors, final codes (model_code) | at most 1 LSB | 0 LSB | every corner and RBIAS | model, schematic, merged extracted core |
| Logic bench failures (logic_failures) | 0 | 0 | 82027 checks (logic_checks) | RTL |
| Unknown output bits after reset (reset_unknowns) | 0 | 0 | 384 cases of 13 bits | RTL |
| Routing, DRC and antenna violations (flow_violations) | 0 | 0 | slow and fast | routed layout |
| Worst slack (flow_slack) | at least 0 | 0.103 ns | hold, fast | routed layout |
| Untrimmed error at code 54 | none | -40% to +124% | slow to fast | schematic, merged extracted trim array, ref legs and bank mirror |
| Untrimmed drift, -20 C to 85 C | none | 74% to 88% | all corners | schematic, merged extracted trim array, ref legs and bank mirror |
| Trimmed output drift after calibration | none | 0.54 to 0.96 %/K | fast to slow | schematic, merged extracted trim array, ref legs and bank mirror |
| ISNK0 noise, 1 Hz to 100 kHz, .noise estimate | none | 3.81 nA rms (384 ppm) | slow, 60 kOhm | schematic, extracted array, commit e1dc5f8, not rerun |

The drawn leaves pass the kit's KLayout DRC with zero errors and match their schematics in LVS, each in its own configuration, whose benches simulate Magic's extraction with every finger and dummy (`signoff run signoff/LEAF.toml` on commit 14466b1, the comparator core on commit 4a4d71a with the same comparator). The following table gives their areas and extracted wiring, and their rows on the extracted netlist against the schematic in the same bench (`signoff sim signoff/LEAF.toml BENCH --schematic` on commit 14466b1, the comparator core on 4a4d71a), at tt, slow and fast. The mirror's RANGE-high row is judged at tt and fast, because the slow corner's search never sets RANGE.

| Leaf | Area | LVS | Wiring | Row | Extracted | Schematic |
|---|---|---|---|---|---|---|
| trim_array | 9287 um2 | 225 devices, 11 ports | 566 fF | array_settle | 269.3, 244.7, 293.9 ns | 269.3, 244.7, 293.9 ns |
| ref_legs | 7401 um2 | 9 devices, 8 ports | 425 fF | legs_startup | 11.63, 11.52, 11.08 us | 11.66, 11.53, 11.11 us |
| bank_mirror | 20142 um2 | 22 devices, 32 ports | 1344 fF | mirror_settle, RANGE low | 290.3, 262.3, 307.9 ns | 269.3, 244.7, 293.9 ns |
| bank_mirror | | | | mirror_settle_range, RANGE high | 221.5 ns at tt, 267.3 ns at fast | 267.6 ns at tt, 256.7 ns at fast |
| comparator_core | 855 um2 | 13 devices, 7 ports | 62 fF | core_trip | -0.078, -0.205, -0.034 mV | -0.005, -0.166, +0.063 mV |

The bank mirror holds a second NMOS input unit with its cascode in the same common centroid as the first, for the coarse range, and PMOS units of twice their former area (43.52 um by 4 um). The comparator core's pair (24 um by 4 um) and kick devices are four times their former area. The helpers that the leaf scripts share (the PDK's layers, contact rules and drawing primitives) are in layout/kit.py, and every leaf's GDS came out identical when they moved there.

A coarse range bit keeps every power-on search on nominal devices at code 40 or above. The settle cycles after reset run at code 40 with RANGE low, and the comparison on the last of them sets RANGE when the pin is above VREF, so that a second NMOS input unit joins IMASTER and every copy carries half the DAC current. The search then runs from code 64 as before, and RANGE is held through sleep with the code. The following table gives I0, the full-gain code that each corner and RBIAS needs (untrimmed bench), and the final code and RANGE of the power-up calibration, from the same run.

| Corner | I0 at code 64 | 48 kOhm | 60 kOhm | 72 kOhm |
|---|---|---|---|---|
| tt, 27 C, 1.2 V | 12.11 uA | 66.08, code 66, RANGE 0 | 52.87, code 53, RANGE 0 | 44.06, code 44, RANGE 0 |
| slow, -20 C, 1.08 V | 7.12 uA | 112.35, code 112, RANGE 0 | 89.88, code 90, RANGE 0 | 74.90, code 75, RANGE 0 |
| fast, 85 C, 1.32 V | 26.57 uA | 30.10, code 60, RANGE 1 | 24.08, code 48, RANGE 1 | 20.07, code 40, RANGE 1 |

Without the range the fast corner ended at code 20, where one step is 5%, and the bound read 2.86% there. It now reads 1.65%. The bound with mismatch adds the comparator's three sigma as a share of VREF and the larger ratio's three sigma to the worst bound, 1.65% + 0.55% + 2.46% = 4.67%, within the stretch limit of 5% applied to the bound. The comparator's input pair and kick devices are four times their former area, and its INN network is an rppd resistor and an NMOS capacitor, which track the pin's kick over the corners (Design failures, note 41). The NMOS sink and copy units of the bank mirror are 1.8 times the area of the first drawing and the PMOS units twice their area, because three and four times put the VGP pole past the settling rows (note 39).

The following table gives the terms of the bound with mismatch at each corner, on the merged extracted core (the sign-off run of commit 14466b1) and on the schematic (`signoff sim signoff/selbias.toml powerup`, `copy_ratio` and `comp_trip` with `--schematic` at the three corners, on a copy of commit 359fc9c, whose circuit is that of 14466b1). The bound is the worst over the three RBIAS values, and each mismatch term is three sigma of 20 samples. The goal takes each term at its worst corner.

| Corner | Netlist | Bound | Comparator | Sink ratio | Source ratio | Sum at the corner |
|---|---|---|---|---|---|---|
| tt | merged extracted core | 1.49% | 2.99 mV, 0.50% | 2.36% | 1.27% | 4.34% |
| slow | merged extracted core | 0.83% | 3.05 mV, 0.51% | 2.46% | 1.35% | 3.80% |
| fast | merged extracted core | 1.65% | 3.31 mV, 0.55% | 2.01% | 1.32% | 4.22% |
| tt | schematic | 1.49% | 3.59 mV, 0.60% | 1.96% | 1.16% | 4.05% |
| slow | schematic | 0.83% | 3.25 mV, 0.54% | 2.03% | 1.28% | 3.40% |
| fast | schematic | 1.66% | 4.39 mV, 0.73% | 1.71% | 1.13% | 4.10% |

With the worst term of each column the goal reads 4.67% on the extracted core and 4.42% on the schematic. The comparator reads about a quarter higher on its schematic than extracted, and the sink ratio about a fifth lower. Each is an estimate from 20 samples, whose sigma carries about 16% of its own value, and a merged device draws the spread of the mean of its fingers.

The calibration at the typical corner ends at code 53 for 60 kOhm, with error_pct 0.19%, and READY rises 34.5 us after the start of the ramp, two clock cycles later than without the range. Every output is held off while READY is low, and after a wake until the bias has settled. The largest output before READY is a spike of about a nanosecond at an edge of the search (34% of the final value at fast with 72 kOhm), and the wake overshoot is at most 1.18% at the three corners and 2.23% at the crossed corners. The wake timer is discharged by a copy of the reference current, so its release tracks the reference's recovery (note 38). The crossed corners (slow and cold at 1.32 V, fast and hot at 1.08 V, and the passives against the transistors) are a configuration of their own in CI, which runs the DAC settling in both ranges, the pin residual, the wake and the POR there. At the crossed corners (`signoff run signoff/crossings.toml` on commit 14466b1) the DAC settles in 291 ns to 328 ns with RANGE low and 232 ns and 260 ns with RANGE high at the two hot crossings, where the search sets it, the pin residual is at most 0.1997 step (fast_wcs_cold, against 0.2), the wake overshoot at most 2.23% and the wake settling at most 5.72 us. The POR releases 2.77 us after the reference starts when hot, against its own 3 us row, which is recorded as out of reach after three attempts. The setup slack of the routed SAR is 8.96 ns at slow and 9.59 ns at fast, and its hold slack 0.319 ns and 0.103 ns. The flow's DRC count runs the kit's KLayout deck without its density rules, which the chip's fill must meet. The noise figure comes from `signoff sim signoff/selbias.toml noise` at each corner on commit e1dc5f8, outside the sign-off run, because no row uses it, and was not run again after the split.

The datasheet is doc/datasheet.rst. `make plots` makes its curves (doc/calibration.png, trim_error.png, wake.png, wake_crossing.png and supply.png) from finished sign-off runs, and the pictures of the drawn leaves (doc/trim_array.png, ref_legs.png, bank_mirror.png and comparator_core.png) from build/gds.

Rows still open, with their best figures and reasons, are listed in `signoff/pending`, which CI prints.

## 2 Blocks

The following table lists the blocks. Each is one subcircuit in one file.

| Block | File | Content |
|---|---|---|
| ref_legs | analog/ref_legs.sp | drawn: M1 and M2 interleaved 1 to 4, RS, the two 16-unit PMOS legs, the four cascodes |
| ref_control | analog/ref_control.sp | start-up, cascode bias, power-down clamps, POR discharge copy |
| ref_core | analog/ref_core.sp | parent of the legs and the control |
| trim_array | analog/trim_array.sp | 127 unit PMOS mirrors, half-LSB unit, dummies (typed out by analog/trim_gen.py) |
| trim_switch | analog/trim_switch.sp | cascodes and steering pairs with their drivers (typed out by analog/trim_gen.py) |
| trim_dac | analog/trim_dac.sp | parent of the array and the switches |
| bank_mirror | analog/bank_mirror.sp | drawn: seven NMOS units (input, range, copy, four sinks) and four PMOS units with their eleven cascodes, every gate on its own port |
| bank_control | analog/bank_control.sp | output hold with its wake timer, gate switches, range switches, cascode-bias diodes, clamps, half-LSB sink |
| bank | analog/bank.sp | parent of the mirror and the control |
| comparator_core | analog/comparator_core.sp | drawn: input pair and kick devices, cross-coupled latch, resets, tail |
| comparator_logic | analog/comparator_logic.sp | clock buffer, evaluation pulse, INN network, SR latch and buffers |
| comparator | analog/comparator.sp | parent of the core and the logic |
| por | analog/por.sp | power-on reset |
| iface_inv | analog/iface_inv.sp | inverter at every crossing between the logic and the analog |
| selbias | analog/selbias.sp | analog top, parent |
| sar | logic/sar.sv, logic/sar_cosim.sv | SAR search, sleep control, reset synchroniser, packed wrapper for d_cosim |
| logic testbenches | logic/tb/sar_bench.sv, logic/tb/sar_reset.sv | self-checking search, sleep and reset benches around a behavioural loop, in Icarus |
| routed SAR | flow/ | ORFS design configuration, SDC and the script that runs the kit's flow at the slow and fast corners |
| loop model | model/selbias.va | Verilog-A model of the reference, the DAC, the calibration copy and the comparator threshold |
| drawn leaves | layout/trim_array.py, ref_legs.py, bank_mirror.py, comparator_core.py | one gdstk script a leaf, `make layout` writes build/gds/LEAF.gds |
| kit layers | layout/kit.py | the PDK's layers, contact and via rules and the drawing primitives that the leaf scripts share |
| rule script | layout/rules.py | the project's own LU.b and wide-metal spacing measurement, with the klayout module |
| merged netlists | layout/merge_fingers.py | the extracted leaves with exactly parallel fingers as one device and shorted dummies dropped, which the whole-circuit benches simulate |

Device sizes come from gm/ID tables that `sizing/extract.py` extracts from the PDK at the three corners, and the digital sizes from the inverter and latch delay tables of `sizing/delay.py` (`make tables` writes them under build/gmid and build/delay). The drawn leaves are shown in doc/trim_array.png, ref_legs.png, bank_mirror.png and comparator_core.png, which `layout/plot_layout.py` makes from the GDS.

## 3 Commands

Both main commands set up what they need on a fresh machine. The first target that needs Python makes build/venv from requirements.txt (numpy, scipy, pytest, gdstk and matplotlib from PyPI) and puts it first on the PATH of every recipe.

A power-up calibration at the typical corner with 60 kOhm, which prints the final code (`code`), the ready time (`ready_us`, `cal_time_us`) and the six output currents (`snk0_ua` to `src1_ua`):

    make powerup

The tests, as CI runs them (pytest, then `signoff run` on every configuration in signoff/ at once: selbias, crossings, and trim_array, ref_legs, bank_mirror and comparator_core for the drawn leaves):

    make test

The following table gives the other targets.

| Target | Result |
|---|---|
| `make model` | build/model/selbias.osdi, the Verilog-A model of the loop compiled with OpenVAF |
| `make sar_bench`, `make sar_reset` | the logic testbenches in Icarus, which print their figures |
| `make flow` | the SAR through the kit's OpenROAD flow into build/flow, with its violations and slack |
| `make tables` | the gm/ID and delay tables under build/gmid and build/delay |
| `make layout` | build/gds/trim_array.gds, ref_legs.gds, bank_mirror.gds and comparator_core.gds |
| `make merged` | build/merged/LEAF.spice, the merged netlist of each drawn leaf from `signoff extract` (never committed) |
| `make crossings` | the block benches at the crossed corners, outside CI |
| `make plots` | the datasheet curves doc/*.png from finished sign-off runs of selbias and of the crossings (RUN and CROSSINGS_RUN, by default build/signoff/selbias and build/signoff/crossings) |

`.ci/run` installs what CI needs (Debian's make, g++, python3-venv and rsync, and the PyPI packages into build/venv), checks for ngspice, Verilator, OpenVAF, Icarus, OpenROAD, Yosys, KLayout and the flow under FLOW_HOME, builds the co-simulation library, the model, the layout with its merged netlists, the tables and the routed SAR, runs `make test` and prints `signoff/pending`. The rule script and its tests run under $PYTHON_EXE, the kit tools' Python with the klayout module. On a fresh clone of commit dc35f5b with an empty HOME its measured wall time on 8 cores was 15 minutes 37 seconds (937 s from its own clock), within the 25-minute budget. With Magic's netlists of the drawn leaves, where every finger and dummy is a device, CI took 27 minutes 55 seconds on commit 2be2861. The whole-circuit benches now simulate the leaves with exactly parallel fingers merged, which runs a power-up calibration about three times as fast with the same figures, and the power-up and model runs stop once their figures are read (Design failures, note 33). The range adds the wake bench at the four crossed corners, the DAC settling with RANGE high and two planted faults. On commit 14466b1 `signoff run signoff/selbias.toml` took 18 minutes 10 seconds for its rows with four cores, while the crossings and two leaf configurations ran beside it.

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 (with d_cosim), Verilator, OpenVAF, Icarus Verilog, the OpenROAD flow under FLOW_HOME with OpenROAD, Yosys and KLayout, and the IHP SG13G2 PDK under PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.
