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

RESULTS_TABLE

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

`.ci/run` installs what CI needs (Debian's make, g++ and python3-venv, and numpy, scipy and pytest from PyPI into build/venv), builds the co-simulation library and the tables, runs `make test` and prints `signoff/pending`. Its measured wall time on 8 cores was CI_WALL_TIME.

## 4 Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 (with d_cosim), Verilator and the IHP SG13G2 PDK under PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.
