selbias startup: reference core from zero on the supply ramp

* ==============================================================================
* startup.sp : reference start-up from zero on the supply ramp
* ==============================================================================

.include $ROOT/benches/blocks.inc

* ------------------------------------------------------------------------------
* Supply and enables
* ------------------------------------------------------------------------------
* Each enable is held low through an inverter pair on VDDA, so it follows the
* ramp as the logic inverters would. HOLD follows CALEN, as at the top level.

.param tramp = 10u
.param range = 0

VDDA   vdda     0        PWL(0 0 {tramp} {vdd})

VPD    pd_s     0        0
RPD    pd_s     l_pd     1k
XIPD1  vdda     0        l_pd     pdb      iface_inv
XIPD2  vdda     0        pdb      pd       iface_inv

VCE    calen_s  0        0
RCE    calen_s  l_calen  1k
XICE1  vdda     0        l_calen  calen_n  iface_inv
XICE2  vdda     0        calen_n  calen    iface_inv

VHE    halfen_s 0        0
RHE    halfen_s l_halfen 1k
XIHE1  vdda     0        l_halfen halfen_n iface_inv
XIHE2  vdda     0        halfen_n halfen   iface_inv

VRG    range_s  0        {vddd*range}
RRG    range_s  l_range  1k
XIRG1  vdda     0        l_range  range_n  iface_inv
XIRG2  vdda     0        range_n  range    iface_inv

* ------------------------------------------------------------------------------
* Code 64
* ------------------------------------------------------------------------------

VCLOW  code_lo  0        0
VCHIGH code_hi  0        {vddd}
RC0    code_lo  l_code0  1k
RC1    code_lo  l_code1  1k
RC2    code_lo  l_code2  1k
RC3    code_lo  l_code3  1k
RC4    code_lo  l_code4  1k
RC5    code_lo  l_code5  1k
RC6    code_hi  l_code6  1k
XIC0   vdda     0        l_code0  code_n0  iface_inv
XIC1   vdda     0        l_code1  code_n1  iface_inv
XIC2   vdda     0        l_code2  code_n2  iface_inv
XIC3   vdda     0        l_code3  code_n3  iface_inv
XIC4   vdda     0        l_code4  code_n4  iface_inv
XIC5   vdda     0        l_code5  code_n5  iface_inv
XIC6   vdda     0        l_code6  code_n6  iface_inv

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* The legs and the control are wired as in ref_core, but RS returns to ground
* through VRS, whose current is the reference current.

XLEGS  vdda     0        vbp      vbpc     vbn      vbn      vbnc     rsn      ref_legs
VRS    rsn      0        0
XCTRL  vdda     0        pd       pdb      vbp      vbpc     vbn      vbnc     ipor     ref_control

* ------------------------------------------------------------------------------
* DAC and bank
* ------------------------------------------------------------------------------
* The DAC's unit gates are the load on VBP and VBPC.

XDAC   vdda 0 vbp vbpc code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 imaster half trim_dac
XBANK  vdda 0 pd pdb calen halfen range range_n calen imaster half snk0 snk1 snk2 snk3 src0 src1 cal vbn bank

* ------------------------------------------------------------------------------
* Output and POR loads
* ------------------------------------------------------------------------------
* IPOR sinks from a 0.6 V source through 1 kohm, with the por input's
* capacitance estimated at 0.2 pF.

VSNK0  snk0     0        0.35
VSNK1  snk1     0        0.35
VSNK2  snk2     0        0.35
VSNK3  snk3     0        0.35
VSRC0  vdda     src0     0.35
VSRC1  vdda     src1     0.35
VCAL   vdda     cal      0.35

VPOR   por_src  0        0.6
RPOR   por_src  ipor     1k
CPOR   ipor     0        0.2p

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdda) v(vbp) v(vbpc) v(vbn) v(pd) i(vrs) @n.xctrl.xms3.nsg13_lv_nmos[ids]
tran 10n 40u 0 20n uic
write startup.raw
.endc

.end
