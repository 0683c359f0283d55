selbias knee: output compliance of one sink and one source at the trimmed code

* ==============================================================================
* knee.sp : sink and source compliance at the trimmed code
* ==============================================================================

.include $ROOT/benches/blocks.inc

* ------------------------------------------------------------------------------
* Code
* ------------------------------------------------------------------------------
* The first run holds code 64. The control block then passes its sink current
* in as i0, and the code becomes the one whose output is nearest 0.6 V/rbias.
* sweep selects the output that is swept, 1 for ISNK0 and 2 for ISRC0.

.param rbias  = 60e3
.param target = {0.6/rbias}
.param i0     = 0
.param sweep  = 0
.param range  = {i0 > 0 ? (40*i0 > 64*target ? 1 : 0) : 0}
.param code   = {i0 > 0 ? min(127, floor(64*(1+range)*target/i0 + 0.5)) : 64}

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
* ISNK0 sits at 0.6 V and ISRC0 at VDDA - 0.6 V while the circuit settles.
* The swept one then moves to its rail from 40 us to 100 us, slowly enough for
* the output to follow as in DC. The two are swept in separate runs, because
* every other output moves by about 0.03% once a sink is driven into triode.
* IPOR sinks from a 0.6 V source in place of the POR.

VSNK0  snk0     0        PWL(0 0.6 40u 0.6 100u {sweep == 1 ? 0 : 0.6})
VSNK1  snk1     0        0.35
VSNK2  snk2     0        0.35
VSNK3  snk3     0        0.35
VSRC0  vdda     src0     PWL(0 0.6 40u 0.6 100u {sweep == 2 ? 0 : 0.6})
VSRC1  vdda     src1     0.35
VCAL   cal      0        0.6
VPOR   ipor     0        0.6

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* Each state is a transient from zero through the supply ramp. The raw file
* gets one plot a state: code 64 up to the start of the sweeps, then the
* trimmed code with the sink swept and with the source swept.

.control
set num_threads=1
set probes = ( i(vsnk0) i(vsnk1) i(vsrc0) i(vcal) v(snk0) v(src0) v(vdda) v(halfen) v(range)
+              v(code_n0) v(code_n1) v(code_n2) v(code_n3) v(code_n4) v(code_n5) v(code_n6) )

* Code 64
save $probes
tran 0.2u 40u 0 0.2u uic
write knee.raw $probes
set appendwrite
let master = -i(vsnk1)[length(time) - 1]

* Trimmed code, sink swept
alterparam i0 = $&master
alterparam sweep = 1
reset
save $probes
tran 0.1u 100u 0 0.1u uic
write knee.raw $probes

* Trimmed code, source swept
alterparam sweep = 2
reset
save $probes
tran 0.1u 100u 0 0.1u uic
write knee.raw $probes
.endc

.end
