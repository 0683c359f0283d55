selbias noise: output current noise of one sink after calibration

* ==============================================================================
* noise.sp : output current noise of ISNK0, calibrated and static
* ==============================================================================

.include $ROOT/benches/blocks.inc

* ngspice's devices are silent in a transient, so the output noise is an
* estimate from a .noise analysis of the calibrated, static circuit. No clocked
* circuit runs after calibration, because the comparator's clock stops and the
* code is held, so the reference, the DAC at its code and the bank are all that
* is simulated.

* ------------------------------------------------------------------------------
* Code
* ------------------------------------------------------------------------------
* The first operating point holds code 64. The control block then passes its
* sink current in as i0, and the code becomes the one whose output is nearest
* 0.6 V/rbias, as the calibration would leave it at this corner.

.param rbias  = 60e3
.param target = {0.6/rbias}
.param i0     = 0
.param range  = {i0 > 0 ? (40*i0 > 64*target ? 1 : 0) : 0}
.param code   = {i0 > 0 ? min(127, floor(64*(1+range)*target/i0 + 0.5)) : 64}

* ------------------------------------------------------------------------------
* Supply and logic inputs
* ------------------------------------------------------------------------------
* The supply is the input source of the noise analysis. Every logic input comes
* from a source at the logic level through 1 kohm and the interface inverters.
* PD, CALEN and HALFEN are low, and HOLD follows CALEN as in the top level.

VDDA   vdda     0        DC {vdd} AC 1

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
* Reference, DAC and bank
* ------------------------------------------------------------------------------

XREF   vdda 0 pd pd_n vbp vbpc vbn ipor vbn ref_core
XDAC   vdda 0 vbp vbpc code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 imaster half trim_dac
XBANK  vdda 0 pd pd_n calen halfen range range_n calen imaster half snk0 snk1 snk2 snk3 src0 src1 cal vbn bank

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------
* ICAL is off behind its switch and goes into a 0.6 V source, the pin at VREF.
* IPOR sinks from a 0.6 V source in place of the POR.

VSNK0  snk0     0        0.35
VSNK1  snk1     0        0.35
VSNK2  snk2     0        0.35
VSNK3  snk3     0        0.35
VSRC0  vdda     src0     0.35
VSRC1  vdda     src1     0.35
VCAL   cal      0        0.6
VPOR   ipor     0        0.6

* Current sense
* The CCVS reads the current of VSNK0 with 1 V/A, so the output noise in
* V/sqrt(Hz) is the sink's current noise in A/sqrt(Hz). It makes no noise and
* loads nothing.
HSENSE sense    0        VSNK0    1

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* The raw file gets three plots in this order: the operating point at code 64,
* the one at the trimmed code, and the noise spectrum of ISNK0 from 1 Hz to
* 100 kHz. The operating points carry no latch, so .op is trusted here, and the
* post script checks the sink current against the target.
* The sparse solver is set explicitly because KLU gives wrong .noise results.
* One point per summary makes ngspice keep each device's contribution, from
* which the share of RS (rhigh) is written, so a resistor model without noise
* is caught. The extracted legs renumber their devices, so the deck runs on
* the schematic (signoff sim with --schematic), where RS keeps its name.

.control
set num_threads=1
option sparse
set probes = ( i(vsnk0) v(vdda) v(halfen) v(range)
+              v(code_n0) v(code_n1) v(code_n2) v(code_n3) v(code_n4) v(code_n5) v(code_n6) )

* Code 64
op
write noise.raw $probes
set appendwrite
let master = -i(vsnk0)

* Trimmed code
alterparam i0 = $&master
reset
op
write noise.raw $probes

* Noise of ISNK0
noise v(sense) vdda dec 20 1 100k 1
setplot previous
let rs_noise = onoise_n.xref.xlegs.xrs.nr1
write noise.raw onoise_spectrum rs_noise
.endc

.end
