selbias model blocks: master current, calibration copy and half-LSB current at code 64

* ==============================================================================
* model_blocks.sp : block runs for the loop model's parameters
* ==============================================================================

.include $ROOT/benches/blocks.inc

.param halfen = 0
.param range  = 0

* ------------------------------------------------------------------------------
* Supply and logic inputs
* ------------------------------------------------------------------------------
* Code 64 and the calibration state of the top level. Every input comes from a
* source at the logic level through 1 kohm and the interface inverters, and
* HOLD follows CALEN as on the chip.

VDDA   vdda     0        PWL(0 0 10u {vdd})

VC0    code_s0  0        0
VC1    code_s1  0        0
VC2    code_s2  0        0
VC3    code_s3  0        0
VC4    code_s4  0        0
VC5    code_s5  0        0
VC6    code_s6  0        {vddd}
RC0    code_s0  l_code0  1k
RC1    code_s1  l_code1  1k
RC2    code_s2  l_code2  1k
RC3    code_s3  l_code3  1k
RC4    code_s4  l_code4  1k
RC5    code_s5  l_code5  1k
RC6    code_s6  l_code6  1k
XIC0   vdda     0        l_code0  code_n0  iface_inv
XIC1   vdda     0        l_code1  code_n1  iface_inv
XIC2   vdda     0        l_code2  code_n2  iface_inv
XIC3   vdda     0        l_code3  code_n3  iface_inv
XIC4   vdda     0        l_code4  code_n4  iface_inv
XIC5   vdda     0        l_code5  code_n5  iface_inv
XIC6   vdda     0        l_code6  code_n6  iface_inv

VPD    pd_s     0        0
RPD    pd_s     l_pd     1k
XIPD1  vdda     0        l_pd     pd_n     iface_inv
XIPD2  vdda     0        pd_n     pd       iface_inv

VCE    calen_s  0        {vddd}
RCE    calen_s  l_calen  1k
XICE1  vdda     0        l_calen  calen_n  iface_inv
XICE2  vdda     0        calen_n  calen    iface_inv

VHE    halfen_s 0        {vddd*halfen}
RHE    halfen_s l_halfen 1k
XIHE1  vdda     0        l_halfen halfen_n iface_inv
XIHE2  vdda     0        halfen_n halfen   iface_inv

VRG    range_s  0        {vddd*range}
RRG    range_s  l_range  1k
XIRG1  vdda     0        l_range  range_n  iface_inv
XIRG2  vdda     0        range_n  range    iface_inv

* ------------------------------------------------------------------------------
* Reference, DAC and bank
* ------------------------------------------------------------------------------
* VMASTER carries the master current from the DAC into the bank.

XREF    vdda 0 pd pd_n vbp vbpc vbn ipor vbn ref_core
XDAC    vdda 0 vbp vbpc code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 master half trim_dac
VMASTER master imaster 0
XBANK   vdda 0 pd pd_n calen halfen range range_n calen imaster half snk0 snk1 snk2 snk3 src0 src1 cal vbn bank

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* ICAL goes into a 0.6 V source, the pin at VREF. IPOR sinks from a 0.6 V
* source in place of the POR.

VSNK0  snk0     0        0.35
VSNK1  snk1     0        0.35
VSNK2  snk2     0        0.35
VSNK3  snk3     0        0.35
VSRC0  vdda     src0     0.35
VSRC1  vdda     src1     0.35
VCAL   cal      0        0.6
VPOR   ipor     0        0.6

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* Each state is a transient from zero through the supply ramp, so the reference
* starts as on the chip. The raw file holds the half-LSB current off, then on,
* with RANGE low and then high.

.control
set num_threads=1
set probes = ( i(vmaster) i(vcal) v(vdda) v(halfen) v(range) )

save $probes
tran 0.2u 40u 0 0.2u uic
write model_blocks.raw $probes
set appendwrite

alterparam halfen = 1
reset
save $probes
tran 0.2u 40u 0 0.2u uic
write model_blocks.raw $probes

alterparam halfen = 0
alterparam range = 1
reset
save $probes
tran 0.2u 40u 0 0.2u uic
write model_blocks.raw $probes

alterparam halfen = 1
reset
save $probes
tran 0.2u 40u 0 0.2u uic
write model_blocks.raw $probes
.endc

.end
