selbias wake: calibration, 30 us asleep with the code held, wake

* ==============================================================================
* wake.sp : output settling after sleep
* ==============================================================================

.param rbias = 60e3

* ------------------------------------------------------------------------------
* Supplies and sleep
* ------------------------------------------------------------------------------
* Sleep is requested at 41.25 us, 2.75 us after calibration ends at the
* slowest crossed corner (fast_wcs_cold), and is released at 71.25 us. Both
* edges come 0.25 us after a falling clock edge, because d_cosim drops an
* input that changes in the same timestep as a clock edge that changes a logic
* output (design failures, note 40). A sleep request on the clock edge 0.5 us
* after READY rose was never seen, and pd stayed low.

.param tramp = 10u
.param tsleep = 41.25u
.param twake = 71.25u
VDDA   vdda      0 PWL(0 0 {tramp} {vdd})
VDDD   vddd      0 PWL(0 0 {tramp} {vddd})
VSLEEP sleep_src 0 PWL(0 0 {tsleep} 0 {tsleep+5n} {vddd} {twake} {vddd} {twake+5n} 0)

.include $ROOT/benches/selbias_tb.inc

* Every node gets 1 Tohm to ground, 1 pA at 1.2 V and far below any device's
* leakage. Without it, a floating node of the powered-down core stalled the
* time step in sleep at the typical corner and the run took twice as long.
* With the drawn core the run at tt still stopped on a time step too small at
* a clock edge 18 us into sleep, on the branch of an output's load source,
* which then carries femtoamperes. abstol of 10 pA, far below the microamperes
* that the settling is judged on, lets it through.
.option rshunt=1e12 abstol=1e-11

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(sleep_src) v(vddd) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) v(l_ready) v(l_pd)
+    v(l_code0) v(l_code1) v(l_code2) v(l_code3) v(l_code4) v(l_code5) v(l_code6)
tran 10n 91.25u 0 20n uic
write wake.raw
.endc

.end
