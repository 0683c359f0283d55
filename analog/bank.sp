* ==============================================================================
* bank.sp : wide-swing cascode mirror bank
* ==============================================================================

.subckt bank VDDA VSS PD PDB CALEN HALFEN IMASTER HALF ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ICAL

* The calibration path runs IMASTER, the NMOS input, the PMOS input and the
* PMOS copies. The sinks hang off the PMOS line through their own PMOS copy
* and NMOS diode, so the sink gates load no node on the calibration path, and
* the input pair cancels from every output to copy ratio.

* NMOS output unit 39.6u/8.5u, gm/ID 14 at 10 uA, in saturation at 0.35 V at slow
* NMOS input unit 14u/3u, same density, a quarter of the gate area for speed
* NMOS cascode 10.16u/1u, gm/ID 18, VDSsat near 0.1 V
* PMOS unit 43.6u/4u, gm/ID 12 at 10 uA, sigma(dI/I) about 0.2%
* PMOS cascode 24u/1u, gm/ID 16

* NMOS input branch
* The unit's gate is taken from the top of the branch (IMASTER).
XNC_IN   IMASTER vbnc    nin     VSS  sg13_lv_nmos w=10.16u l=1u ng=2 as=3.45p ad=1.93p ps=21.7u pd=10.9u
XNU_IN   nin     IMASTER VSS     VSS  sg13_lv_nmos w=14u    l=3u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u

* NMOS copy into the PMOS input branch
* Two input units, so the PMOS diode runs at twice the output current and its
* line, which carries six unit gates, settles within the DAC's budget. The
* switch keeps a third off device under the pulled-up vgp in sleep.
XNS_CP   vgp     PDB     ncps    VSS  sg13_lv_nmos w=4u     l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNC_CP   ncps    vbnc    ncp     VSS  sg13_lv_nmos w=20.32u l=1u ng=4 as=5.38p ad=3.86p ps=32.6u pd=21.8u
XNU_CP   ncp     IMASTER VSS     VSS  sg13_lv_nmos w=28u    l=3u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u   ; two input units

* PMOS input branch
XPU_IN   pin     vgp     VDDA    VDDA sg13_lv_pmos w=87.2u  l=4u ng=16 as=18.2p ad=16.6p ps=105u pd=93.3u ; two units
XPC_IN   vgp     vbpc    pin     VDDA sg13_lv_pmos w=48u    l=1u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u

* PMOS sources
XPU_S0   ps0     vgp     VDDA    VDDA sg13_lv_pmos w=43.6u  l=4u ng=8 as=9.92p ad=8.28p ps=58.1u pd=46.6u
XPC_S0   ISRC0   vbpc    ps0     VDDA sg13_lv_pmos w=24u    l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XPU_S1   ps1     vgp     VDDA    VDDA sg13_lv_pmos w=43.6u  l=4u ng=8 as=9.92p ad=8.28p ps=58.1u pd=46.6u
XPC_S1   ISRC1   vbpc    ps1     VDDA sg13_lv_pmos w=24u    l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* PMOS copy into the sink diode
XPU_SK   psk     vgp     VDDA    VDDA sg13_lv_pmos w=43.6u  l=4u ng=8 as=9.92p ad=8.28p ps=58.1u pd=46.6u
XPC_SK   vgn     vbpc    psk     VDDA sg13_lv_pmos w=24u    l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* NMOS sink diode
* The unit's gate is taken from the top of the branch (vgn), which sits near
* the sinks' own 0.35 V.
XNC_SD   vgn     vbnc    nsd     VSS  sg13_lv_nmos w=10.16u l=1u ng=2 as=3.45p ad=1.93p ps=21.7u pd=10.9u
XNU_SD   nsd     vgn     VSS     VSS  sg13_lv_nmos w=39.6u  l=8.5u ng=6 as=9.5p ad=7.52p ps=55.7u pd=41.9u

* NMOS sinks
XNC_S0   ISNK0   vbnc    ns0     VSS  sg13_lv_nmos w=10.16u l=1u ng=2 as=3.45p ad=1.93p ps=21.7u pd=10.9u
XNU_S0   ns0     vgn     VSS     VSS  sg13_lv_nmos w=39.6u  l=8.5u ng=6 as=9.5p ad=7.52p ps=55.7u pd=41.9u
XNC_S1   ISNK1   vbnc    ns1     VSS  sg13_lv_nmos w=10.16u l=1u ng=2 as=3.45p ad=1.93p ps=21.7u pd=10.9u
XNU_S1   ns1     vgn     VSS     VSS  sg13_lv_nmos w=39.6u  l=8.5u ng=6 as=9.5p ad=7.52p ps=55.7u pd=41.9u
XNC_S2   ISNK2   vbnc    ns2     VSS  sg13_lv_nmos w=10.16u l=1u ng=2 as=3.45p ad=1.93p ps=21.7u pd=10.9u
XNU_S2   ns2     vgn     VSS     VSS  sg13_lv_nmos w=39.6u  l=8.5u ng=6 as=9.5p ad=7.52p ps=55.7u pd=41.9u
XNC_S3   ISNK3   vbnc    ns3     VSS  sg13_lv_nmos w=10.16u l=1u ng=2 as=3.45p ad=1.93p ps=21.7u pd=10.9u
XNU_S3   ns3     vgn     VSS     VSS  sg13_lv_nmos w=39.6u  l=8.5u ng=6 as=9.5p ad=7.52p ps=55.7u pd=41.9u

* Calibration copy
XPU_CAL  pcal    vgp     VDDA    VDDA sg13_lv_pmos w=43.6u  l=4u ng=8 as=9.92p ad=8.28p ps=58.1u pd=46.6u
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
XNT_PC   vbpc    IMASTER pt1     VSS  sg13_lv_nmos w=3.5u   l=3u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u   ; quarter input unit
XPB_D    vbpc    vbpc    VDDA    VDDA sg13_lv_pmos w=6u     l=10u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u  ; gm/ID 6.5, unit VSD near 0.2 V

XNT_G    pt2     PDB     VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second off device in sleep, short for low leakage
XNT_GC   vgt     IMASTER pt2     VSS  sg13_lv_nmos w=3.5u   l=3u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u   ; quarter input unit
XPT_D    vgt     vgt     VDDA    VDDA sg13_lv_pmos w=5.45u  l=2u ng=1 as=1.85p ad=1.85p ps=11.6u pd=11.6u   ; quarter PMOS unit
XPT_M    vbnc    vgt     VDDA    VDDA sg13_lv_pmos w=5.45u  l=2u ng=1 as=1.85p ad=1.85p ps=11.6u pd=11.6u
XNB_D    vbnc    vbnc    VSS     VSS  sg13_lv_nmos w=1.6u   l=10u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; gm/ID 6.5, unit VDS near 0.2 V

* Power-down clamps
XPD_GN   IMASTER PD      VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD_GS   vgn     PD      VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD_CN   vbnc    PD      VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD_GP   vgp     PDB     VDDA    VDDA sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD_CP   vbpc    PDB     VDDA    VDDA sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD_TP   vgt     PDB     VDDA    VDDA sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire loads, estimated
* The output lines leave the block towards the front end and the ADC.
CWIM     IMASTER VSS     20f
CWGN     vgn     VSS     50f
CWGP     vgp     VDDA    50f
CWCAL    ICAL    VSS     100f

.ends bank
