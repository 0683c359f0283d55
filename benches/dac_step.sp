selbias dac_step: calibration copy after code steps of 32

* ==============================================================================
* dac_step.sp : DAC and bank settling after 64 to 32 and back
* ==============================================================================

.include $ROOT/benches/blocks.inc

* ------------------------------------------------------------------------------
* Code steps
* ------------------------------------------------------------------------------
* Code 64 until tdown, 32 until tup, then 64 again. Bits 5 and 6 change
* together with 5 ns edges, as the registers of the logic do.

.param tdown = 25u
.param tup   = 31u
.param tedge = 5n
.param pin   = 0
.param range = 0

VDDA   vdda     0        PWL(0 0 10u {vdd})

VC5    code_s5  0        PWL(0 0 {tdown} 0 {tdown+tedge} {vddd} {tup} {vddd} {tup+tedge} 0)
VC6    code_s6  0        PWL(0 {vddd} {tdown} {vddd} {tdown+tedge} 0 {tup} 0 {tup+tedge} {vddd})
VCLOW  code_lo  0        0
RC0    code_lo  l_code0  1k
RC1    code_lo  l_code1  1k
RC2    code_lo  l_code2  1k
RC3    code_lo  l_code3  1k
RC4    code_lo  l_code4  1k
RC5    code_s5  l_code5  1k
RC6    code_s6  l_code6  1k
XIC0   vdda     0        l_code0  code_n0  iface_inv
XIC1   vdda     0        l_code1  code_n1  iface_inv
XIC2   vdda     0        l_code2  code_n2  iface_inv
XIC3   vdda     0        l_code3  code_n3  iface_inv
XIC4   vdda     0        l_code4  code_n4  iface_inv
XIC5   vdda     0        l_code5  code_n5  iface_inv
XIC6   vdda     0        l_code6  code_n6  iface_inv

* Enables
VPD    pd_s     0        0
RPD    pd_s     l_pd     1k
XIPD1  vdda     0        l_pd     pd_n     iface_inv
XIPD2  vdda     0        pd_n     pd       iface_inv

VCE    calen_s  0        {vddd}
RCE    calen_s  l_calen  1k
XICE1  vdda     0        l_calen  calen_n  iface_inv
XICE2  vdda     0        calen_n  calen    iface_inv

* HALFEN is high, as in every decision of the search
VHE    halfen_s 0        {vddd}
RHE    halfen_s l_halfen 1k
XIHE1  vdda     0        l_halfen halfen_n iface_inv
XIHE2  vdda     0        halfen_n halfen   iface_inv

VRG    range_s  0        {vddd*range}
RRG    range_s  l_range  1k
XIRG1  vdda     0        l_range  range_n  iface_inv
XIRG2  vdda     0        range_n  range    iface_inv

* ------------------------------------------------------------------------------
* Reference, DAC and bank
* HOLD follows CALEN, as at the top level.
* ------------------------------------------------------------------------------

XREF   vdda 0 pd pd_n vbp vbpc vbn ipor vbn ref_core
XDAC   vdda 0 vbp vbpc code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 imaster half trim_dac
XBANK  vdda 0 pd pd_n calen halfen range range_n calen imaster half snk0 snk1 snk2 snk3 src0 src1 cal vbn bank

* ------------------------------------------------------------------------------
* Calibration copy load
* ------------------------------------------------------------------------------
* pin = 0 drives the copy into 0.6 V, pin = 1 into the 72 kohm RBIAS with its
* 2 pF and the idle comparator. RPIN is a short in the first case.

RPIN   cal      cal_src  {pin > 0 ? 72e3 : 1}
VCAL   cal_src  0        {pin > 0 ? 0 : 0.6}
CPIN   cal      0        2p
VREFS  vref_src 0        0.6
RREF   vref_src vref     1k
CREF   vref     0        1p
VCK    cmpclk   0        0
XCMP   vdda 0 cal vref cmpclk cmp comparator

* Outputs and POR copy
VSNK0  snk0     0        0.35
VSNK1  snk1     0        0.35
VSNK2  snk2     0        0.35
VSNK3  snk3     0        0.35
VSRC0  vdda     src0     0.35
VSRC1  vdda     src1     0.35
VPOR   ipor     0        0.6

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* Two plots: the copy into 0.6 V, then into the pin.

.control
set num_threads=1
set probes = ( i(vcal) v(cal) v(vdda) v(code_s5) v(code_s6) v(code_n5) v(code_n6) )
save $probes
tran 1n 37u 0 5n uic
write dac_step.raw $probes
set appendwrite
alterparam pin = 1
reset
save $probes
tran 1n 37u 0 5n uic
write dac_step.raw $probes
.endc

.end
