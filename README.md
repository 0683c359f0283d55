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

The following table gives the figures of the sign-off run of commit e1dc5f8 (`make test`, which runs pytest and then `signoff run` on signoff/selbias.toml, signoff/trim_array.toml and signoff/crossings.toml). Every analog block is its schematic except the trim array, which is the netlist extracted from its drawn layout ("schematic, extracted array" in the last column), and the logic is co-simulated. Rows marked model compare the Verilog-A model of the loop with the transistors, rows marked RTL simulate logic/sar.sv in Icarus, and rows marked routed layout read the SAR after the OpenROAD flow. Each figure is the worst over the run's corners (tt, slow and fast) and RBIAS values unless a corner is named. The mismatch rows take 20 samples at each of the three corners.

| Figure | Limit | Result | Where | Netlist |
|---|---|---|---|---|
| Calibration distance at typical (loop_error_lsb) | at most 1 LSB | 0.018 LSB | tt, 60 kOhm | schematic, extracted array |
| Calibration distance (loop_error_lsb) | at most 1 LSB | 0.37 LSB | tt, 48 kOhm | schematic, extracted array |
| Trimmed output error, nominal devices (error_pct) | at most 7% | 0.84% | tt, 48 kOhm | schematic, extracted array |
| Half a step plus copy error (bound_pct, own row) | at most 7% | 3.00% | fast, 72 kOhm | schematic, extracted array |
| Comparator trip point, three sigma | within 42 mV (stretch) | 3.69, 3.61 and 3.59 mV | tt, slow, fast | schematic |
| Comparator memory zone (own row) | at most 0.1 mV | 0.029 mV | slow | schematic |
| Sink to copy ratio, three sigma | within 7% (stretch) | -3.13%, -3.28% and -2.83% | tt, slow, fast | schematic, extracted array |
| Source to copy ratio, three sigma | within 7% (stretch) | -1.97%, -2.11% and -1.94% | tt, slow, fast | schematic, extracted array |
| Code needed at 48 kOhm, mean plus three sigma (own row) | at most 125 | 120.0 | slow | schematic, extracted array |
| Accuracy goal, trimmed error plus mismatch | at most 7% | 4.74% | all corners | schematic, extracted array |
| Accuracy goal, bound plus mismatch (own goal) | at most 7% | 6.90% | all corners | schematic, extracted array |
| Calibration time from the ramp crossing 1.08 V | at most 60 us | 20.3 us | fast | schematic, extracted array |
| Wake settling to 2%, code held | at most 10 us | 6.08 us | slow | schematic, extracted array |
| Analog supply current asleep | at most 200 nA | 101 nA | fast | schematic, extracted array |
| Supply sensitivity, 1.08 V to 1.32 V | at most 20%/V | 3.21%/V | fast | schematic, extracted array |
| Analog supply current less the outputs | at most 80 uA | 50.0 uA | tt, 60 kOhm | schematic, extracted array |
| Reference start-up to 2% | at most 20 us | 8.15 us | slow | schematic |
| Start-up injection once running | at most 1% | 0.17% | fast | schematic |
| Reference loop gain | at most 0.8 | 0.48 | fast | schematic |
| Reset after a supply drop of 1 us to 100 us (own row) | at least 3 us | 6.44 us | fast | schematic |
| RSTN release after the reference starts (own row) | 3 us to 10 us | 3.19 us to 6.35 us | fast to slow | schematic |
| Half-LSB sink in steps (own row) | 0.4 to 0.6 | 0.54 to 0.56 | all corners | schematic, extracted array |
| Sink and source compliance margin (own rows) | at least 0 V | 59 mV | fast, 48 kOhm | schematic, extracted array |
| DAC settling, code 64 to 32 and back (array_settle) | at most 350 ns | 238, 246 and 211 ns | tt, slow, fast | extracted array, other blocks schematic |
| Pin residual 950 ns after the step (own row) | at most 0.2 step | 0.126 step | tt | extracted array, other blocks schematic |
| Wide-metal spacing violations, own script (own row) | 0 | 0 | trim array and routed SAR | drawn and routed layout |
| LU.b violations, own script (own row) | 0 | 0 | trim array and routed SAR | drawn and routed layout |
| Model against transistors, final codes (model_code) | at most 1 LSB | 1 LSB | slow, 48 and 60 kOhm | model, schematic, extracted array |
| Logic bench failures (logic_failures) | 0 | 0 | 42851 checks (logic_checks) | RTL |
| Unknown output bits after reset (reset_unknowns) | 0 | 0 | 352 cases | RTL |
| Routing, DRC and antenna violations (flow_violations) | 0 | 0 | slow and fast | routed layout |
| Worst slack (flow_slack) | at least 0 | 0.104 ns | hold, fast | routed layout |
| Untrimmed error at code 54 | none | -41% to +121% | slow to fast | schematic, extracted array |
| Untrimmed drift, -20 C to 85 C | none | 72% to 82% | all corners | schematic, extracted array |
| Trimmed output drift after calibration | none | 0.51 to 0.91 %/K | fast to slow | schematic, extracted array |
| ISNK0 noise, 1 Hz to 100 kHz, .noise estimate | none | 3.81 nA rms (384 ppm) | slow, 60 kOhm | schematic, extracted array |

The trim array has zero DRC errors in the kit's KLayout decks and matches its schematic in LVS (225 devices, 11 ports), with 566 fF of extracted wiring. The extracted array moves the figures very little, because its drains feed the low-impedance cascode sources of the switches: with the schematic array the DAC settles in 237.7, 246.2 and 210.9 ns (against 237.6, 246.1 and 210.9 ns extracted), and the typical calibration at 60 kOhm reads loop_error_lsb 0.0176 against 0.0184.

The calibration at the typical corner ends at code 53 for 60 kOhm, with error_pct 0.28%, and READY rises 28.5 us after the start of the ramp. The following table gives I0 and the code that each corner and RBIAS needs, from the untrimmed bench of the same run.

| Corner | I0 at code 64 | 48 kOhm | 60 kOhm | 72 kOhm |
|---|---|---|---|---|
| tt, 27 C, 1.2 V | 12.02 uA | 66.55 | 53.24 | 44.36 |
| slow, -20 C, 1.08 V | 6.95 uA | 115.11 | 92.09 | 76.74 |
| fast, 85 C, 1.32 V | 26.14 uA | 30.61 | 24.48 | 20.40 |

The spread of I0 from slow to fast is 3.8, so the lowest code is 20 and one step there is 5%, which dominates the bound. The crossed corners (slow and cold at 1.32 V, fast and hot at 1.08 V, and the passives against the transistors) were run once with `make crossings`, and doc/crossings.rst records the results. Every block works there, but the POR releases 2.47 us after the reference starts when hot, against its own 3 us row. The model ends one code below the transistors at slow with 48 kOhm and 60 kOhm (115 and 92 against 116 and 93), and agrees at every other corner and RBIAS. The setup slack of the routed SAR is 8.99 ns at slow and 9.60 ns at fast, and its hold slack 0.321 ns and 0.104 ns. The flow's DRC count runs the kit's KLayout deck without its density rules, which the chip's fill must meet. With them on, the routed SAR alone has 15 errors, one for each density and fill rule and no other. The noise figure comes from `signoff sim signoff/selbias.toml noise` at each corner on the same commit, outside the sign-off run, because no row uses it.

The datasheet is doc/datasheet.rst. `make plots` makes its curves (doc/calibration.png, trim_error.png, wake.png, supply.png and trim_array.png) from a finished sign-off run.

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
| bank_mirror | analog/bank_mirror.sp | drawn: six NMOS and four PMOS units with their ten cascodes, every gate on its own port |
| bank_control | analog/bank_control.sp | output hold with its wake timer, gate switches, cascode-bias diodes, clamps, half-LSB sink |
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
| rule script | layout/rules.py | the project's own LU.b and wide-metal spacing measurement, with the klayout module |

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
| `make crossings` | the block benches at the crossed corners, outside CI |
| `make plots` | the datasheet curves doc/*.png from a finished sign-off run of selbias (RUN, by default build/signoff/selbias) |

`.ci/run` installs what CI needs (Debian's make, g++, python3-venv and rsync, and the PyPI packages into build/venv), checks for ngspice, Verilator, OpenVAF, Icarus, OpenROAD, Yosys, KLayout and the flow under FLOW_HOME, builds the co-simulation library, the model, the tables, the layout and the routed SAR, runs `make test` and prints `signoff/pending`. The rule script and its tests run under $PYTHON_EXE, the kit tools' Python with the klayout module. Its measured wall time on 8 cores was 19 minutes 5 seconds (1144 s from its own clock), in a fresh clone of commit 1322bf9 with an empty HOME. The worst value of every row in that run equals the figure in the table above at the table's precision; the noise row is not part of CI, and the wake settling times differ from those of the run of commit e1dc5f8 by at most 0.06 ns. An earlier run of commit 9f2b783 took 30 minutes 11 seconds, which led to the shorter wake run (Design failures, note 26).

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 (with d_cosim), Verilator, OpenVAF, Icarus Verilog, the OpenROAD flow under FLOW_HOME with OpenROAD, Yosys and KLayout, and the IHP SG13G2 PDK under PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.
