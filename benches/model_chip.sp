selbias model chip: whole transistor circuit, calibration against RBIAS

* ==============================================================================
* model_chip.sp : transistor calibration beside the loop model
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* As in the power-up bench. Only the final code is read, so the run stops
* 1.5 us after READY at the slowest corner (36.5 us).

.param tramp = 10u
VDDA   vdda      0 PWL(0 0 {tramp} {vdd})
VDDD   vddd      0 PWL(0 0 {tramp} {vddd})
VSLEEP sleep_src 0 0

.include $ROOT/benches/selbias_tb.inc

* Every node gets 1 Tohm to ground and abstol is 10 pA, as in the wake
* deck, because the run at slow with 48 kOhm stopped on a time step too small
* at 33.6 us, near the end of the verify cycle.
.option rshunt=1e12 abstol=1e-11

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(rbias) v(vref) v(l_ready) v(l_range) v(l_halfen) v(l_calen)
+    v(l_code0) v(l_code1) v(l_code2) v(l_code3) v(l_code4) v(l_code5) v(l_code6)
tran 10n 38u 0 20n uic
write model_chip.raw
.endc

.end
