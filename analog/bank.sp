* ==============================================================================
* bank.sp : wide-swing cascode mirror bank
* ==============================================================================

.subckt bank VDDA VSS PD PDB CALEN HALFEN HOLD IMASTER HALF ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ICAL

* The sinks and the NMOS copy share one gate voltage, so the input diode's
* own VDS cancels from the sink to copy ratio. The sink gates leave IMASTER
* while HOLD is high, which the top level ties to CALEN, so their 7 pF stays
* off the DAC's node through the search and the verify cycle. The sinks are
* off then and join again once calibration ends. The switch carries no current
* in DC, so the sink gates see IMASTER's own voltage whenever it is closed.

* NMOS output unit 39.6u/8.5u, gm/ID 14 at 10 uA, in saturation at 0.35 V at slow
* NMOS cascode 20.32u/2u, gm/ID 18, long for little DIBL between 0.35 V and vgp
* PMOS unit 30.8u/2.83u, gm/ID 12 at 10 uA, twice the first unit's area
* PMOS cascode 24u/1u, gm/ID 16

* NMOS input branch
* The unit's gate is taken from the top of the branch (IMASTER).
XNC_IN   IMASTER vbnc    nin     VSS  sg13_lv_nmos w=10.16u l=1u ng=2 as=3.45p ad=1.93p ps=21.7u pd=10.9u
XNU_IN   nin     IMASTER VSS     VSS  sg13_lv_nmos w=39.6u  l=8.5u ng=6 as=9.5p ad=7.52p ps=55.7u pd=41.9u

* Sink gate switch
XSW_G    vgn     hold_n  IMASTER VSS  sg13_lv_nmos w=4u     l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XHI_N    hold_n  HOLD    VSS     VSS  sg13_lv_nmos w=0.5u   l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XHI_P    hold_n  HOLD    VDDA    VDDA sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHC      vgn     HOLD    VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sinks off while held

* NMOS copy into the PMOS input branch
* The switch keeps a third off device under the pulled-up vgp in sleep,
* because the wide, long NMOS pair alone leaks about 40 nA at 85 C.
XNS_CP   vgp     PDB     ncps    VSS  sg13_lv_nmos w=2u     l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNC_CP   ncps    vbnc    ncp     VSS  sg13_lv_nmos w=20.32u l=2u ng=2 as=6.91p ad=3.86p ps=42u pd=21.1u
XNU_CP   ncp     IMASTER VSS     VSS  sg13_lv_nmos w=39.6u  l=8.5u ng=6 as=9.5p ad=7.52p ps=55.7u pd=41.9u

* NMOS sinks
XNC_S0   ISNK0   vbnc    ns0     VSS  sg13_lv_nmos w=20.32u l=2u ng=2 as=6.91p ad=3.86p ps=42u pd=21.1u
XNU_S0   ns0     vgn     VSS     VSS  sg13_lv_nmos w=39.6u  l=8.5u ng=6 as=9.5p ad=7.52p ps=55.7u pd=41.9u
XNC_S1   ISNK1   vbnc    ns1     VSS  sg13_lv_nmos w=20.32u l=2u ng=2 as=6.91p ad=3.86p ps=42u pd=21.1u
XNU_S1   ns1     vgn     VSS     VSS  sg13_lv_nmos w=39.6u  l=8.5u ng=6 as=9.5p ad=7.52p ps=55.7u pd=41.9u
XNC_S2   ISNK2   vbnc    ns2     VSS  sg13_lv_nmos w=20.32u l=2u ng=2 as=6.91p ad=3.86p ps=42u pd=21.1u
XNU_S2   ns2     vgn     VSS     VSS  sg13_lv_nmos w=39.6u  l=8.5u ng=6 as=9.5p ad=7.52p ps=55.7u pd=41.9u
XNC_S3   ISNK3   vbnc    ns3     VSS  sg13_lv_nmos w=20.32u l=2u ng=2 as=6.91p ad=3.86p ps=42u pd=21.1u
XNU_S3   ns3     vgn     VSS     VSS  sg13_lv_nmos w=39.6u  l=8.5u ng=6 as=9.5p ad=7.52p ps=55.7u pd=41.9u

* PMOS input branch
XPU_IN   pin     vgp     VDDA    VDDA sg13_lv_pmos w=30.8u  l=2.83u ng=6 as=7.39p ad=5.85p ps=43.9u pd=33.1u
XPC_IN   vgp     vbpc    pin     VDDA sg13_lv_pmos w=24u    l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* PMOS sources
XPU_S0   ps0     vgp     VDDA    VDDA sg13_lv_pmos w=30.8u  l=2.83u ng=6 as=7.39p ad=5.85p ps=43.9u pd=33.1u
XPC_S0   ISRC0   vbpc    ps0     VDDA sg13_lv_pmos w=24u    l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XPU_S1   ps1     vgp     VDDA    VDDA sg13_lv_pmos w=30.8u  l=2.83u ng=6 as=7.39p ad=5.85p ps=43.9u pd=33.1u
XPC_S1   ISRC1   vbpc    ps1     VDDA sg13_lv_pmos w=24u    l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* Calibration copy
XPU_CAL  pcal    vgp     VDDA    VDDA sg13_lv_pmos w=30.8u  l=2.83u ng=6 as=7.39p ad=5.85p ps=43.9u pd=33.1u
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
XNT_PC   vbpc    IMASTER pt1     VSS  sg13_lv_nmos w=9.9u   l=8.5u ng=1 as=3.37p ad=3.37p ps=20.5u pd=20.5u ; quarter unit
XPB_D    vbpc    vbpc    VDDA    VDDA sg13_lv_pmos w=6u     l=10u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u  ; gm/ID 6.5, unit VSD near 0.2 V

XNT_G    pt2     PDB     VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second off device in sleep, short for low leakage
XNT_GC   vgt     IMASTER pt2     VSS  sg13_lv_nmos w=9.9u   l=8.5u ng=1 as=3.37p ad=3.37p ps=20.5u pd=20.5u ; quarter unit
XPT_D    vgt     vgt     VDDA    VDDA sg13_lv_pmos w=5.45u  l=2u ng=1 as=1.85p ad=1.85p ps=11.6u pd=11.6u   ; quarter PMOS unit
XPT_M    vbnc    vgt     VDDA    VDDA sg13_lv_pmos w=5.45u  l=2u ng=1 as=1.85p ad=1.85p ps=11.6u pd=11.6u
XNB_D    vbnc    vbnc    VSS     VSS  sg13_lv_nmos w=2.4u   l=10u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; wider for less unit VDS at fast, about 0.15 V at slow and 0.22 V at fast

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
