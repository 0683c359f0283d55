selbias startup: reference core from zero on the supply ramp

* ==============================================================================
* startup.sp : reference start-up from zero on the supply ramp
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and power-down
* ------------------------------------------------------------------------------
* PD is held low through an inverter pair on VDDA, so it follows the ramp as
* the logic inverters would.

.param tramp = 10u

VDDA   vdda    0      PWL(0 0 {tramp} {vdd})

VPD    pd_src  0      0
RPD    pd_src  pd_in  1k
XIPD1  vdda    0      pd_in  pdb    iface_inv
XIPD2  vdda    0      pdb    pd     iface_inv

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* VBP and VBPC carry the gates of the 128 DAC units, about 1.5 pF and 0.5 pF.
* IPOR sinks from a 0.6 V source through 1 kohm, with the por input's
* capacitance estimated at 0.2 pF.

CLVBP  vbp     vdda   1.5p
CLVBPC vbpc    vdda   0.5p

VPOR   por_src 0      0.6
RPOR   por_src ipor   1k
CPOR   ipor    0      0.2p

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

XDUT   vdda    0      pd     pdb    vbp    vbpc   vbn    ipor   vbn    ref_core

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdda) v(vbp) v(vbpc) v(vbn) v(pd)
+    @n.xdut.xm2.nsg13_lv_nmos[ids] @n.xdut.xms3.nsg13_lv_nmos[ids]
tran 10n 40u 0 20n uic
write startup.raw
.endc

.end
