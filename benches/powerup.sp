selbias powerup: supply ramp, power-on calibration against RBIAS

* ==============================================================================
* powerup.sp : whole circuit from zero, calibration and outputs
* ==============================================================================

.param rbias = 60e3

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The ramp crosses 1.08 V at 10 us * 1.08 / vdd, which the post script takes
* from this definition because at the slow corner the ramp ends there.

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

* The post script reads the outputs up to 20 us after READY, which rises by
* 36.5 us at every corner. The run stops 1.5 us later, so that one more
* calibration cycle still fits.

.control
set num_threads=1
save v(rbias) v(vref) v(vdda) i(vdda) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1)
+    v(l_ready) v(l_range) v(l_halfen) v(l_calen) v(l_rstn) v(l_pd)
+    v(l_code0) v(l_code1) v(l_code2) v(l_code3) v(l_code4) v(l_code5) v(l_code6)
tran 10n 58u 0 20n uic
write powerup.raw
.endc

.end
