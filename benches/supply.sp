selbias supply: trimmed outputs with the supplies at 1.08 V and 1.32 V

* ==============================================================================
* supply.sp : supply sensitivity of the trimmed outputs
* ==============================================================================

.param rbias = 60e3

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* After calibration both supplies move together, so VDDA and VDDD stay equal.
* They are held at 1.08 V from 57 us to 67 us and at 1.32 V from 69 us to
* 79 us.

.param tramp = 10u
.param vlow = 1.08
.param vhigh = 1.32
VDDA   vdda      0 PWL(0 0 {tramp} {vdd}  55u {vdd}  57u {vlow} 67u {vlow} 69u {vhigh})
VDDD   vddd      0 PWL(0 0 {tramp} {vddd} 55u {vddd} 57u {vlow} 67u {vlow} 69u {vhigh})
VSLEEP sleep_src 0 0

.include $ROOT/benches/selbias_tb.inc

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdda) v(vddd) i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) v(l_ready) v(l_rstn)
+    v(l_code0) v(l_code1) v(l_code2) v(l_code3) v(l_code4) v(l_code5) v(l_code6)
tran 10n 79u 0 20n uic
write supply.raw
.endc

.end
