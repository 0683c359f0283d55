selbias untrimmed: outputs at the reset code, corner and temperature sweep

* ==============================================================================
* untrimmed.sp : outputs at the reset code D0, DC and over temperature
* ==============================================================================

.include $ROOT/benches/blocks.inc

* ------------------------------------------------------------------------------
* Code
* ------------------------------------------------------------------------------
* d0 is the reset code D0, which trims the typical corner at 60 kohm.
* master = 1 selects code 64 for I0. Once the control block passes I0 in as
* i0, the code is the one that trims this corner at 60 kohm.

.param d0     = 54
.param master = 0
.param i0     = 0
.param range  = {master > 0 ? 0 : (i0 > 0 ? (40*i0*60e3 > 64*0.6 ? 1 : 0) : 0)}
.param code   = {master > 0 ? 64 : (i0 > 0 ? min(127, floor(64*(1+range)*0.6/(60e3*i0) + 0.5)) : d0)}

* ------------------------------------------------------------------------------
* Supply and logic inputs
* ------------------------------------------------------------------------------
* Every input comes from a source at the logic level through 1 kohm and the
* interface inverters of the top level.

VDDA   vdda     0        PWL(0 0 10u {vdd})

VC0    code_s0  0        {vddd*(floor(code/1)  - 2*floor(code/2))}
VC1    code_s1  0        {vddd*(floor(code/2)  - 2*floor(code/4))}
VC2    code_s2  0        {vddd*(floor(code/4)  - 2*floor(code/8))}
VC3    code_s3  0        {vddd*(floor(code/8)  - 2*floor(code/16))}
VC4    code_s4  0        {vddd*(floor(code/16) - 2*floor(code/32))}
VC5    code_s5  0        {vddd*(floor(code/32) - 2*floor(code/64))}
VC6    code_s6  0        {vddd*(floor(code/64) - 2*floor(code/128))}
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

VHE    halfen_s 0        0
RHE    halfen_s l_halfen 1k
XIHE1  vdda     0        l_halfen halfen_n iface_inv
XIHE2  vdda     0        halfen_n halfen   iface_inv

VRG    range_s  0        {vddd*range}
RRG    range_s  l_range  1k
XIRG1  vdda     0        l_range  range_n  iface_inv
XIRG2  vdda     0        range_n  range    iface_inv

* ------------------------------------------------------------------------------
* Reference, DAC and bank
* HOLD is low, so the sink gates sit on IMASTER while the copy is on.
* ------------------------------------------------------------------------------

XREF   vdda 0 pd pd_n vbp vbpc vbn ipor vbn ref_core
XDAC   vdda 0 vbp vbpc code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 imaster half trim_dac
XBANK  vdda 0 pd pd_n calen halfen range range_n 0 imaster half snk0 snk1 snk2 snk3 src0 src1 cal vbn bank

* ------------------------------------------------------------------------------
* Output loads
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
* Each state is a transient from zero through the supply ramp. The raw file
* gets one plot a state, in this order: D0 and code 64 at the corner's own
* temperature, D0 at -20 C, 27 C and 85 C, then the trimmed code at the same
* three temperatures.

.control
set num_threads=1
set probes = ( i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsrc0) i(vsrc1) i(vcal) v(vdda) v(halfen) v(range)
+              v(code_n0) v(code_n1) v(code_n2) v(code_n3) v(code_n4) v(code_n5) v(code_n6) )

* D0 at the corner
save $probes
tran 0.2u 40u 0 0.2u uic
write untrimmed.raw $probes
set appendwrite

* Code 64 at the corner
alterparam master = 1
reset
save $probes
tran 0.2u 40u 0 0.2u uic
write untrimmed.raw $probes
let master_current = -i(vsnk0)[length(time) - 1]
set master_value = $&master_current

* D0 over temperature
alterparam master = 0
reset
save $probes
option temp = -20
tran 0.2u 40u 0 0.2u uic
write untrimmed.raw $probes
option temp = 27
tran 0.2u 40u 0 0.2u uic
write untrimmed.raw $probes
option temp = 85
tran 0.2u 40u 0 0.2u uic
write untrimmed.raw $probes

* Trimmed code over temperature
alterparam i0 = $master_value
reset
save $probes
option temp = -20
tran 0.2u 40u 0 0.2u uic
write untrimmed.raw $probes
option temp = 27
tran 0.2u 40u 0 0.2u uic
write untrimmed.raw $probes
option temp = 85
tran 0.2u 40u 0 0.2u uic
write untrimmed.raw $probes
.endc

.end
