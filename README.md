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

The following table gives the figures of `signoff run signoff/selbias.toml` on commit f4a113c, run on its own outside CI with six cores (`.ci/run` runs the same configuration through `make test`). The CI run of commit dc35f5b gave the same figure in every row and SIGNOFF PASS. In the whole-circuit and block benches the four drawn leaves (trim array, reference legs, bank mirror and comparator core) are the netlists extracted from their layouts with their parallel fingers merged (`make merged`), every other block is its schematic, and the logic is co-simulated. The last column names, for every row, the netlist it ran on: "merged extracted core" where the bench holds all four drawn leaves, or the merged extracted leaves it holds. Rows marked model compare the Verilog-A model of the loop with the transistors, rows marked RTL simulate logic/sar.sv in Icarus, and rows marked routed layout read the SAR after the OpenROAD flow. Each figure is the worst over the run's corners (tt, slow and fast) and RBIAS values unless a corner is named. The mismatch rows take 20 samples at each of the three corners.

| Figure | Limit | Result | Where | Netlist |
|---|---|---|---|---|
| Calibration distance at typical (loop_error_lsb) | at most 1 LSB | 0.10 LSB | tt, 60 kOhm | schematic, merged extracted core |
| Calibration distance (loop_error_lsb) | at most 1 LSB | 0.48 LSB | slow, 48 kOhm | schematic, merged extracted core |
| Trimmed output error, nominal devices (error_pct) | at most 7% | 1.51% | fast, 72 kOhm | schematic, merged extracted core |
| Half a step plus copy error (bound_pct, own row) | at most 7% | 2.86% | fast, 72 kOhm | schematic, merged extracted core |
| Largest output before READY, of its final value (early_peak, own row) | at most 110% | 39.0% | fast, 72 kOhm | schematic, merged extracted core |
| Comparator trip point, three sigma | within 42 mV (stretch) | -4.78, -4.43 and -4.88 mV | tt, slow, fast | schematic, merged extracted comparator core |
| Comparator memory zone (own row) | at most 0.1 mV | 0.029 mV | slow | schematic, merged extracted comparator core |
| Sink to copy ratio, three sigma | within 7% (stretch) | -2.32%, 2.47% and -2.27% | tt, slow, fast | schematic, merged extracted trim array, ref legs and bank mirror |
| Source to copy ratio, three sigma | within 7% (stretch) | -1.70%, -1.82% and -1.71% | tt, slow, fast | schematic, merged extracted trim array, ref legs and bank mirror |
| Code needed at 48 kOhm, mean plus three sigma (own row) | at most 125 | 118.5 | slow | schematic, merged extracted trim array, ref legs and bank mirror |
| Accuracy goal, trimmed error plus mismatch | at most 7% | 4.79% | all corners | schematic, merged extracted core |
| Accuracy goal, bound plus mismatch (own goal) | at most 7% | 6.14% | all corners | schematic, merged extracted core |
| Calibration time from the ramp crossing 1.08 V | at most 60 us | 23.5 us | tt and slow | schematic, merged extracted core |
| Wake settling to 2%, code held | at most 10 us | 5.59 us | fast | schematic, merged extracted core |
| Wake overshoot, largest output over its final value (own row) | at most 10% | 3.36% | slow | schematic, merged extracted core |
| Analog supply current asleep | at most 200 nA | 111 nA | fast | schematic, merged extracted core |
| Supply sensitivity, 1.08 V to 1.32 V | at most 20%/V | 3.04%/V | fast | schematic, merged extracted core |
| Analog supply current less the outputs | at most 80 uA | 51.5 uA | tt, 60 kOhm | schematic, merged extracted core |
| Reference start-up to 2% | at most 20 us | 11.7 us | tt | merged extracted ref legs, trim array and bank mirror |
| Reference current at the end of the start-up run (own row) | at least 1 uA | 1.68 uA | slow | merged extracted ref legs, trim array and bank mirror |
| Start-up injection once running | at most 1% | 0.022% | fast | merged extracted ref legs, trim array and bank mirror |
| Reference loop gain | at most 0.8 | 0.48 | fast | merged extracted ref legs |
| Reset after a supply drop of 1 us to 100 us (own row) | at least 3 us | 4.70 us | fast | merged extracted ref legs, schematic POR |
| RSTN release after the reference starts (own row) | 3 us to 10 us | 3.25 us to 7.12 us | fast to slow | merged extracted ref legs, schematic POR |
| Half-LSB sink in steps (own row) | 0.4 to 0.6 | 0.53 to 0.55 | all corners | schematic, merged extracted trim array, ref legs and bank mirror |
| Sink and source compliance margin (own rows) | at least 0 V | 54 mV | fast, 48 kOhm | schematic, merged extracted trim array, ref legs and bank mirror |
| DAC settling, code 64 to 32 and back (array_settle) | at most 350 ns | 260.7, 225.7 and 202.5 ns | tt, slow, fast | extracted trim array, other blocks schematic |
| Pin residual 950 ns after the step (own row) | at most 0.2 step | 0.131 step | tt | extracted trim array, other blocks schematic |
| Reference start-up, drawn legs (legs_startup) | at most 20 us | 11.62, 11.49 and 11.07 us | tt, slow, fast | extracted ref legs, other blocks schematic |
| DAC settling, drawn mirror (mirror_settle) | at most 350 ns | 274.0, 237.2 and 216.4 ns | tt, slow, fast | extracted bank mirror, other blocks schematic |
| Comparator trip point, drawn core, nominal devices (core_trip) | within 0.5 mV | -0.015, +0.063 and -0.034 mV | tt, slow, fast | extracted comparator core, other blocks schematic |
| Wide-metal spacing violations, own script (own row) | 0 | 0 | four drawn leaves and routed SAR | drawn and routed layout |
| LU.b violations, own script (own row) | 0 | 0 | four drawn leaves and routed SAR | drawn and routed layout |
| Model against transistors, final codes (model_code) | at most 1 LSB | 1 LSB | slow, 48 kOhm | model, schematic, merged extracted core |
| Logic bench failures (logic_failures) | 0 | 0 | 42851 checks (logic_checks) | RTL |
| Unknown output bits after reset (reset_unknowns) | 0 | 0 | 352 cases | RTL |
| Routing, DRC and antenna violations (flow_violations) | 0 | 0 | slow and fast | routed layout |
| Worst slack (flow_slack) | at least 0 | 0.104 ns | hold, fast | routed layout |
| Untrimmed error at code 54 | none | -40% to +125% | slow to fast | schematic, merged extracted trim array, ref legs and bank mirror |
| Untrimmed drift, -20 C to 85 C | none | 74% to 89% | all corners | schematic, merged extracted trim array, ref legs and bank mirror |
| Trimmed output drift after calibration | none | 0.54 to 0.96 %/K | fast to slow | schematic, merged extracted trim array, ref legs and bank mirror |
| ISNK0 noise, 1 Hz to 100 kHz, .noise estimate | none | 3.81 nA rms (384 ppm) | slow, 60 kOhm | schematic, extracted array, commit e1dc5f8, not rerun |

The drawn leaves pass the kit's KLayout DRC with zero errors and match their schematics in LVS, each in its own configuration, whose benches simulate Magic's extraction with every finger and dummy (`signoff run signoff/LEAF.toml` on commit f4a113c). The following table gives their areas and extracted wiring, and their rows on the extracted netlist against the schematic in the same bench (`signoff sim signoff/LEAF.toml BENCH --schematic` on the same commit). The extracted mirror settles 11 ns to 14 ns slower than its schematic, from the wiring on its NMOS gate lines.

| Leaf | Area | LVS | Wiring | Row | Extracted | Schematic |
|---|---|---|---|---|---|---|
| trim_array | 9287 um2 | 225 devices, 11 ports | 566 fF | array_settle | 260.7, 225.7, 202.5 ns | 260.7, 225.7, 202.5 ns |
| ref_legs | 7401 um2 | 9 devices, 8 ports | 425 fF | legs_startup | 11.62, 11.49, 11.07 us | 11.64, 11.50, 11.10 us |
| bank_mirror | 17650 um2 | 20 devices, 31 ports | 1098 fF | mirror_settle | 274.0, 237.2, 216.4 ns | 260.7, 225.7, 202.5 ns |
| comparator_core | 493 um2 | 13 devices, 7 ports | 37 fF | core_trip | -0.015, +0.063, -0.034 mV | -0.044, +0.024, -0.024 mV |

The NMOS sink and copy units of the bank mirror are 52.8 um by 11.33 um, 1.8 times the area of the first drawing at the same W/L, because the sink to copy ratio was the largest term of the bound with mismatch (7.16% on commit 2be2861). The input unit is smaller so that IMASTER keeps its load, and its W/L is set in simulation (Design failures, notes 34 and 35). A comparator pair of four times its area was tried and is not in this release (note 36). The mismatch rows on the schematic (`signoff sim signoff/selbias.toml comp_trip --schematic` and `copy_ratio --schematic` at the three corners on commit f4a113c) read a comparator three sigma of 5.93, 5.57 and 6.40 mV at tt, slow and fast against 4.78, 4.43 and 4.88 mV merged and extracted, a sink ratio of -2.42%, -2.45% and -2.27% against -2.32%, 2.47% and -2.27%, a source ratio of 1.74%, 1.92% and -1.75% against -1.70%, -1.82% and -1.71%, and a code needed at 48 kOhm of 119.5 against 118.5. With these and the trim terms of the extracted run, the goals would read 5.03% and 6.38%. The comparator reads about a quarter higher on its schematic than extracted, as it did before the merge (sigma 1.84 mV against 1.51 mV at tt on commit 88d971e). Each is an estimate from 20 samples, and a merged device draws the spread of the mean of its fingers.

The calibration at the typical corner ends at code 53 for 60 kOhm, with error_pct 0.11%, and READY rises 32.5 us after the start of the ramp. Every output is held off while READY is low, and after a wake until the bias has settled, so the largest output before READY is a glitch of a few nanoseconds at a clock edge of the search, and the wake overshoot is at most 3.36%. The following table gives I0 and the code that each corner and RBIAS needs, from the untrimmed bench of the same run.

| Corner | I0 at code 64 | 48 kOhm | 60 kOhm | 72 kOhm |
|---|---|---|---|---|
| tt, 27 C, 1.2 V | 12.11 uA | 66.03 | 52.83 | 44.02 |
| slow, -20 C, 1.08 V | 7.12 uA | 112.35 | 89.88 | 74.90 |
| fast, 85 C, 1.32 V | 26.74 uA | 29.92 | 23.93 | 19.94 |

The spread of I0 from slow to fast is 3.8, so the lowest code is 20 and one step there is 5%, which dominates the bound. The crossed corners (slow and cold at 1.32 V, fast and hot at 1.08 V, and the passives against the transistors) are a configuration of their own in CI, and doc/crossings.rst records the first sweep. The POR releases 2.77 us after the reference starts when hot (`signoff run signoff/crossings.toml` on commit f4a113c), against its own 3 us row, which is recorded as out of reach after three attempts. The model ends one code below the transistors at slow with 48 kOhm (112 against 113), and agrees at every other corner and RBIAS. The setup slack of the routed SAR is 8.99 ns at slow and 9.60 ns at fast, and its hold slack 0.321 ns and 0.104 ns. The flow's DRC count runs the kit's KLayout deck without its density rules, which the chip's fill must meet. With them on, the routed SAR alone has 15 errors, one for each density and fill rule and no other. The noise figure comes from `signoff sim signoff/selbias.toml noise` at each corner on commit e1dc5f8, outside the sign-off run, because no row uses it, and was not run again after the split.

The datasheet is doc/datasheet.rst. `make plots` makes its curves (doc/calibration.png, trim_error.png, wake.png and supply.png) from a finished sign-off run, and the pictures of the drawn leaves (doc/trim_array.png, ref_legs.png, bank_mirror.png and comparator_core.png) from build/gds.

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

`.ci/run` installs what CI needs (Debian's make, g++, python3-venv and rsync, and the PyPI packages into build/venv), checks for ngspice, Verilator, OpenVAF, Icarus, OpenROAD, Yosys, KLayout and the flow under FLOW_HOME, builds the co-simulation library, the model, the layout with its merged netlists, the tables and the routed SAR, runs `make test` and prints `signoff/pending`. The rule script and its tests run under $PYTHON_EXE, the kit tools' Python with the klayout module. Its measured wall time on 8 cores was 15 minutes 37 seconds (937 s from its own clock) on a fresh clone of commit dc35f5b with an empty HOME, within the 25-minute budget, and every figure of the selbias run equalled that of the table in section 1. With Magic's netlists of the drawn leaves, where every finger and dummy is a device, CI took 27 minutes 55 seconds on commit 2be2861, over the 25-minute budget. The whole-circuit benches now simulate the leaves with exactly parallel fingers merged, which runs a power-up calibration about three times as fast with the same figures, and the power-up and model runs stop once their figures are read (Design failures, note 33). `signoff run signoff/selbias.toml` alone took 11 minutes 53 seconds with six cores on commit f4a113c.

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 (with d_cosim), Verilator, OpenVAF, Icarus Verilog, the OpenROAD flow under FLOW_HOME with OpenROAD, Yosys and KLayout, and the IHP SG13G2 PDK under PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.
