* ==============================================================================
* bank.sp : wide-swing cascode mirror bank
* ==============================================================================

.subckt bank VDDA VSS PD PDB CALEN HALFEN IMASTER HALF ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ICAL

* NMOS unit 28u/6u, gm/ID 14 at 10 uA, in saturation at 0.35 V at slow
* NMOS cascode 10.16u/1u, gm/ID 18, VDSsat near 0.1 V
* PMOS unit 21.8u/2u, gm/ID 12 at 10 uA, sigma(dI/I) about 0.4%
* PMOS cascode 24u/1u, gm/ID 16

* NMOS input branch
* The unit's gate is taken from the top of the branch (IMASTER).
XNC_IN   IMASTER vbnc    nin     VSS  sg13_lv_nmos w=10.16u l=1u ng=2 as=3.45p ad=1.93p ps=21.7u pd=10.9u
XNU_IN   nin     IMASTER VSS     VSS  sg13_lv_nmos w=28u    l=6u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u

* NMOS sinks
XNC_S0   ISNK0   vbnc    ns0     VSS  sg13_lv_nmos w=10.16u l=1u ng=2 as=3.45p ad=1.93p ps=21.7u pd=10.9u
XNU_S0   ns0     IMASTER VSS     VSS  sg13_lv_nmos w=28u    l=6u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
XNC_S1   ISNK1   vbnc    ns1     VSS  sg13_lv_nmos w=10.16u l=1u ng=2 as=3.45p ad=1.93p ps=21.7u pd=10.9u
XNU_S1   ns1     IMASTER VSS     VSS  sg13_lv_nmos w=28u    l=6u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
XNC_S2   ISNK2   vbnc    ns2     VSS  sg13_lv_nmos w=10.16u l=1u ng=2 as=3.45p ad=1.93p ps=21.7u pd=10.9u
XNU_S2   ns2     IMASTER VSS     VSS  sg13_lv_nmos w=28u    l=6u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
XNC_S3   ISNK3   vbnc    ns3     VSS  sg13_lv_nmos w=10.16u l=1u ng=2 as=3.45p ad=1.93p ps=21.7u pd=10.9u
XNU_S3   ns3     IMASTER VSS     VSS  sg13_lv_nmos w=28u    l=6u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u

* NMOS copy into the PMOS input branch
* The switch keeps a third off device under the pulled-up vgp in sleep,
* because the wide, long NMOS pair alone leaks about 40 nA at 85 C.
XNS_CP   vgp     PDB     ncps    VSS  sg13_lv_nmos w=2u     l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNC_CP   ncps    vbnc    ncp     VSS  sg13_lv_nmos w=10.16u l=1u ng=2 as=3.45p ad=1.93p ps=21.7u pd=10.9u
XNU_CP   ncp     IMASTER VSS     VSS  sg13_lv_nmos w=28u    l=6u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u

* PMOS input branch
XPU_IN   pin     vgp     VDDA    VDDA sg13_lv_pmos w=21.8u  l=2u ng=4 as=5.78p ad=4.14p ps=34.8u pd=23.3u
XPC_IN   vgp     vbpc    pin     VDDA sg13_lv_pmos w=24u    l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* PMOS sources
XPU_S0   ps0     vgp     VDDA    VDDA sg13_lv_pmos w=21.8u  l=2u ng=4 as=5.78p ad=4.14p ps=34.8u pd=23.3u
XPC_S0   ISRC0   vbpc    ps0     VDDA sg13_lv_pmos w=24u    l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XPU_S1   ps1     vgp     VDDA    VDDA sg13_lv_pmos w=21.8u  l=2u ng=4 as=5.78p ad=4.14p ps=34.8u pd=23.3u
XPC_S1   ISRC1   vbpc    ps1     VDDA sg13_lv_pmos w=24u    l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* Calibration copy
XPU_CAL  pcal    vgp     VDDA    VDDA sg13_lv_pmos w=21.8u  l=2u ng=4 as=5.78p ad=4.14p ps=34.8u pd=23.3u
XPC_CAL  ncal    vbpc    pcal    VDDA sg13_lv_pmos w=24u    l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XSW_CAL  ICAL    calen_n ncal    VDDA sg13_lv_pmos w=6u     l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u ; VSD under 10 mV
XCI_N    calen_n CALEN   VSS     VSS  sg13_lv_nmos w=0.5u   l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCI_P    calen_n CALEN   VDDA    VDDA sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Half-LSB sink on ICAL
* HALF carries half a DAC unit, so the pin sees half a step less than the outputs.
XNH_D    HALF    HALF    VSS     VSS  sg13_lv_nmos w=1u     l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; weak inversion at 0.09 uA
XNH_M    nh      HALF    VSS     VSS  sg13_lv_nmos w=1u     l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSW_H    ICAL    HALFEN  nh      VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cascode bias
* Both diodes are fed from uncascoded quarter-unit taps of the master, so
* their bias tracks the trimmed current at every corner and code.
XNT_P    pt1     PDB     VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second off device in sleep, short for low leakage
XNT_PC   vbpc    IMASTER pt1     VSS  sg13_lv_nmos w=7u     l=6u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u   ; quarter unit
XPB_D    vbpc    vbpc    VDDA    VDDA sg13_lv_pmos w=6u     l=10u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u  ; gm/ID 6.5, unit VSD near 0.2 V

XNT_G    pt2     PDB     VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second off device in sleep, short for low leakage
XNT_GC   vgt     IMASTER pt2     VSS  sg13_lv_nmos w=7u     l=6u ng=1 as=2.38p ad=2.38p ps=14.7u pd=14.7u   ; quarter unit
XPT_D    vgt     vgt     VDDA    VDDA sg13_lv_pmos w=5.45u  l=2u ng=1 as=1.85p ad=1.85p ps=11.6u pd=11.6u   ; quarter PMOS unit
XPT_M    vbnc    vgt     VDDA    VDDA sg13_lv_pmos w=5.45u  l=2u ng=1 as=1.85p ad=1.85p ps=11.6u pd=11.6u
XNB_D    vbnc    vbnc    VSS     VSS  sg13_lv_nmos w=1.6u   l=10u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; gm/ID 6.5, unit VDS near 0.2 V

* Power-down clamps
XPD_GN   IMASTER PD      VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD_CN   vbnc    PD      VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD_GP   vgp     PDB     VDDA    VDDA sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD_CP   vbpc    PDB     VDDA    VDDA sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD_TP   vgt     PDB     VDDA    VDDA sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire loads, estimated
* The output lines leave the block towards the front end and the ADC.
CWGN     IMASTER VSS     50f
CWGP     vgp     VDDA    50f
CWCAL    ICAL    VSS     100f

.ends bank
