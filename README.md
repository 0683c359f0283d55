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

The following table gives the figures of the sign-off run in CI (`signoff run signoff/selbias.toml`), all on the schematic, with every analog block as transistors and the logic co-simulated. Each figure is the worst over the run's corners (tt, slow and fast) and RBIAS values unless a corner is named.

| Figure | Limit | Result | Where |
|---|---|---|---|
| Calibration distance at typical (loop_error_lsb) | at most 1 LSB | 0.19 LSB | tt, 60 kOhm |
| Calibration distance (loop_error_lsb) | at most 1 LSB | 0.41 LSB | slow, 72 kOhm |
| Trimmed output error, nominal devices (error_pct) | at most 7% | 1.22% | fast, 48 kOhm |
| Half a step plus copy error (bound_pct, own row) | at most 7% | 3.23% | fast, 72 kOhm |
| Comparator trip point, three sigma of 20 samples | within 42 mV (stretch) | 3.69 mV | tt |
| Sink to copy ratio, three sigma of 20 samples | within 7% (stretch) | -3.73% | tt |
| Source to copy ratio, three sigma of 20 samples | within 7% (stretch) | 2.26% | tt |
| Accuracy goal, trimmed error plus mismatch | at most 7% | 5.56% | all corners |
| Accuracy goal, bound plus mismatch (own goal) | at most 7% | 7.57%, open | all corners |
| Calibration time from the ramp crossing 1.08 V | at most 60 us | 21.5 us | slow |
| Wake settling to 2%, code held | at most 10 us | 5.94 us | slow |
| Analog supply current asleep | at most 200 nA | 97.3 nA | fast |
| Supply sensitivity, 1.08 V to 1.32 V | at most 20%/V | 4.83%/V | fast |
| Analog supply current less the outputs | at most 80 uA | 48.7 uA | tt, 60 kOhm |
| Reference start-up to 2% | at most 20 us | 8.07 us | slow |
| Start-up injection once running | at most 1% | 0.17% | fast |
| Reference loop gain | at most 0.8 | 0.48 | fast |
| Reset after a supply drop of 1 us to 100 us (own row) | at least 3 us | 6.88 us | fast |
| Half-LSB sink in steps (own row) | 0.4 to 0.6 | 0.54 to 0.57 | all corners |
| Sink and source compliance margin (own rows) | at least 0 V | 31 mV | fast, 48 kOhm |
| Untrimmed error at code 54 | none | -43% to +120% | slow to fast |
| Untrimmed drift, -20 C to 85 C | none | 74% to 85% | all corners |

The calibration at the typical corner ends at codes 68, 54 and 45 for 48, 60 and 72 kOhm, with loop_error_lsb of 0.23, 0.19 and 0.13 and error_pct of 0.21%, 0.78% and 0.76%. READY rises 30.5 us after the start of the ramp. The following table gives the code that each corner and RBIAS needs, from the untrimmed bench of the same run, beside the estimate of the plan.

| Corner | I0 at code 64 | 48 kOhm | 60 kOhm | 72 kOhm | Plan at 48, 60, 72 kOhm |
|---|---|---|---|---|---|
| tt, 27 C, 1.2 V | 11.76 uA | 68.04 | 54.43 | 45.36 | 70, 56, 46 |
| slow, -20 C, 1.08 V | 6.71 uA | 119.27 | 95.42 | 79.52 | 122, 97, 81 |
| fast, 85 C, 1.32 V | 25.99 uA | 30.78 | 24.62 | 20.52 | 36, 29, 24 |

The spread of I0 from slow to fast is 3.9 against the 3.4 of the plan, so the lowest code is 21 and one step there is 4.9%. The model, the logic benches and flow, the drawn trim array, the rule scripts, the planted faults and the datasheet are not built yet, and the crossed corners have not been run.

Rows still open, with their best figures and reasons, are listed in `signoff/pending`, which CI prints.

## 2 Blocks

The following table lists the blocks. Each is one subcircuit in one file.

| Block | File | Content |
|---|---|---|
| ref_core | analog/ref_core.sp | beta multiplier, cascoded mirrors, start-up, power-down, POR discharge copy |
| trim_array | analog/trim_array.sp | 127 unit PMOS mirrors, half-LSB unit, dummies (typed out by analog/trim_gen.py) |
| trim_switch | analog/trim_switch.sp | cascodes and steering pairs with their drivers (typed out by analog/trim_gen.py) |
| trim_dac | analog/trim_dac.sp | parent of the array and the switches |
| bank | analog/bank.sp | wide-swing cascode mirror bank with its own cascode bias |
| comparator | analog/comparator.sp | StrongARM latch with SR latch and buffers |
| por | analog/por.sp | power-on reset |
| iface_inv | analog/iface_inv.sp | inverter at every crossing between the logic and the analog |
| selbias | analog/selbias.sp | analog top, parent |
| sar | logic/sar.sv, logic/sar_cosim.sv | SAR search, sleep control, reset synchroniser, packed wrapper for d_cosim |

Device sizes come from gm/ID tables that `sizing/extract.py` extracts from the PDK at the three corners (`make tables` writes them under build/gmid).

## 3 Commands

A power-up calibration at the typical corner with 60 kOhm, which prints the final code (`code`), the ready time (`ready_us`, `cal_time_us`) and the six output currents (`snk0_ua` to `src1_ua`):

    make powerup

The tests, as CI runs them (pytest, then `signoff run` on every configuration in signoff/):

    make test

`.ci/run` installs what CI needs (Debian's make, g++ and python3-venv, and numpy, scipy and pytest from PyPI into build/venv), builds the co-simulation library and the tables, runs `make test` and prints `signoff/pending`. Its measured wall time on 8 cores was 7 minutes 24 seconds (444 s from its own clock), in a fresh clone with an empty HOME.

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 (with d_cosim), Verilator and the IHP SG13G2 PDK under PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.
