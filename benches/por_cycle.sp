selbias por_cycle: power-on reset over a supply drop and a second ramp

* ==============================================================================
* por_cycle.sp : reset after a ramp, a supply drop and a second ramp
* ==============================================================================

.include $ROOT/benches/blocks.inc

.param tdrop  = 100u
.param asleep = 0

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
* After the first release VDDA steps to 1.32 V and 1.08 V and back, then falls
* to 0 V in 1 us, stays there for tdrop and ramps again.

.param tramp  = 10u
.param tedge  = 100n
.param tstep  = 35u
.param tfall  = 55u
.param thold  = {tdrop}
.param tramp2 = {tfall + 1u + thold}
.param tstop  = {tramp2 + tramp + 30u}

VDDA   vdda    0      PWL(0 0 {tramp} {vdd}
+                         {tstep} {vdd}            {tstep + tedge} 1.32
+                         {tstep + 5u} 1.32        {tstep + 5u + tedge} 1.08
+                         {tstep + 10u} 1.08       {tstep + 10u + tedge} {vdd}
+                         {tfall} {vdd}            {tfall + 1u} 0
+                         {tramp2} 0               {tramp2 + tramp} {vdd})

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* With asleep = 1 the reference is off from 30 us until the second ramp starts,
* when the logic, held in reset, clears pd again.

.param tsleep = 30u
.param vsleep = {asleep*vddd}

VPD    pd_src  0      PWL(0 0 {tsleep} 0 {tsleep + 5n} {vsleep}
+                         {tramp2} {vsleep} {tramp2 + 5n} 0)
RPD    pd_src  pd_in  1k
XIPD1  vdda    0      pd_in  pdb    iface_inv
XIPD2  vdda    0      pdb    pd     iface_inv

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* VBP and VBPC carry the DAC gates. VIPOR senses the discharge current, and
* RSTN drives the logic's input inverter.

CLVBP  vbp     vdda   1.5p
CLVBPC vbpc    vdda   0.5p
CWIP   ipor    0      20f

XLOAD  vdda    0      rstn   rstn_n iface_inv

* ------------------------------------------------------------------------------
* Reference and reset
* ------------------------------------------------------------------------------

XREF   vdda    0      pd     pdb    vbp    vbpc   vbn    ipor_ref vbn ref_core
VIPOR  ipor    ipor_ref 0
XDUT   vdda    0      ipor   rstn   por

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.tran 10n {tstop} 0 20n uic

.control
set num_threads=1
save v(vdda) v(rstn) i(vipor)
run
write por_cycle.raw
.endc

.end
