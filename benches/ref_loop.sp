selbias ref_loop: reference feedback loop gain, broken at the gate of M2

* ==============================================================================
* ref_loop.sp : loop gain of the reference, double injection at VBN
* ==============================================================================

.include $ROOT/benches/blocks.inc

* ------------------------------------------------------------------------------
* Supply and power-down
* ------------------------------------------------------------------------------

VDDA   vdda    0      {vdd}

VPD    pd_src  0      0
RPD    pd_src  pd_in  1k
XIPD1  vdda    0      pd_in  pdb    iface_inv
XIPD2  vdda    0      pdb    pd     iface_inv

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Same loads as the start-up bench: the DAC gates on VBP and VBPC, and IPOR
* into 0.6 V through 1 kohm.

CLVBP  vbp     vdda   1.5p
CLVBPC vbpc    vdda   0.5p

VPOR   por_src 0      0.6
RPOR   por_src ipor   1k
CPOR   ipor    0      0.2p

* ------------------------------------------------------------------------------
* Reference and loop break
* ------------------------------------------------------------------------------
* VINJ joins VBN to the gate of M2 and injects the series voltage, IINJ the
* shunt current. Both are zero at DC, so the operating point is the closed
* loop's. The control block runs one AC sweep with each.

XDUT   vdda    0      pd     pdb    vbp    vbpc   vbn    ipor   vbn2   ref_core

VINJ   vbn2    vbn    DC 0   AC 1
IINJ   0       vbn2   DC 0   AC 0

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vbn) v(vbn2) i(vinj)

ac dec 20 1 10G
write ref_loop.raw

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 10G
set appendwrite
write ref_loop.raw
.endc

.end
