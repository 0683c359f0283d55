selbias sleep: calibration, then the analog supply current asleep

* ==============================================================================
* sleep.sp : analog supply current in sleep
* ==============================================================================

.param rbias = 60e3

* ------------------------------------------------------------------------------
* Supplies and sleep
* ------------------------------------------------------------------------------
* Sleep is requested at 55 us and the current is averaged over the last 5 us
* of 30 us asleep.

.param tramp = 10u
.param tsleep = 55u
VDDA   vdda      0 PWL(0 0 {tramp} {vdd})
VDDD   vddd      0 PWL(0 0 {tramp} {vddd})
VSLEEP sleep_src 0 PWL(0 0 {tsleep} 0 {tsleep+5n} {vddd})

.include $ROOT/benches/selbias_tb.inc

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vddd) i(vdda) v(l_ready) v(l_pd)
tran 10n 85u 0 20n uic
write sleep.raw
.endc

.end
