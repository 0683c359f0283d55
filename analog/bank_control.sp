* ==============================================================================
* bank_control.sp : switches, hold, cascode bias and clamps of the bank
* ==============================================================================

.subckt bank_control VDDA VSS PD PDB CALEN HALFEN RANGE RANGEB HOLD IMASTER HALF ICAL
+ GNIN2 VGN VGP VGPS VBNC VBPC DCP DCAL VBNREF

* The hold takes both output gate lines off their mirrors and clamps them to
* their off rails, the sinks' VGN to VSS and the sources' VGPS to VDDA. The
* NMOS copy and the calibration copy stay on IMASTER and VGP, so the search
* sees the same mirror whatever the hold does. The switches carry no current
* in DC, so each output gate sees its line's own voltage once released.

* Wake timer
* The hold is also asserted from PD until a capacitor, precharged in sleep,
* has been discharged by an eighth of the reference current. VBP recovers
* from the start-up's pull through the reference's own diode, so the delay
* must scale with that current. A tap on the trimmed IMASTER, nearly equal at
* every corner, released the outputs early where the reference runs lowest.
XWT_P    tnode   PDB     VDDA    VDDA sg13_lv_pmos w=0.5u   l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; precharge in sleep
XWT_N    tdis    VBNREF  VSS     VSS  sg13_lv_nmos w=5.35u  l=4u    ng=1 as=1.82p ad=1.82p ps=11.4u pd=11.4u ; one finger of the reference's M1, as a narrower copy carries far less per width in weak inversion
XWT_E    tnode   PDB     tdis    VSS  sg13_lv_nmos w=0.5u   l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; second off device in sleep
XWT_C    tnode   VSS             cap_cmim     w=38u    l=38u                                                 ; 1.9 pF, release 4.9 us after wake at the slowest recovery
XWI1_N   tdone   tnode   VSS     VSS  sg13_lv_nmos w=0.3u   l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long devices against crowbar current on the slow edge
XWI1_P   tdone   tnode   VDDA    VDDA sg13_lv_pmos w=0.3u   l=1u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWI2_N   tbusy   tdone   VSS     VSS  sg13_lv_nmos w=0.3u   l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum inverter, drives the NOR alone
XWI2_P   tbusy   tdone   VDDA    VDDA sg13_lv_pmos w=0.6u   l=0.2u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Hold gate, NOR of HOLD and the timer
* SPICE names are not case-sensitive, so the internal hold nets are named held
* to keep them apart from the port HOLD.
XHN_A    held_n  HOLD    VSS     VSS  sg13_lv_nmos w=0.5u   l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum NOR pull-downs, in parallel
XHN_B    held_n  tbusy   VSS     VSS  sg13_lv_nmos w=0.5u   l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XHP_A    hser    HOLD    VDDA    VDDA sg13_lv_pmos w=2u     l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two in series, twice the inverter's width
XHP_B    held_n  tbusy   hser    VDDA sg13_lv_pmos w=2u     l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XHI_N    held    held_n  VSS     VSS  sg13_lv_nmos w=0.5u   l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XHI_P    held    held_n  VDDA    VDDA sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Sink gate switch
XSW_G    VGN     held_n  IMASTER VSS  sg13_lv_nmos w=4u     l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XHC      VGN     held    VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sinks off while held

* Source gate switch
* VGP sits 0.5 V to 0.75 V below VDDA, where neither device alone passes at
* every corner, so the switch is a transmission gate.
XSW_GPN  VGPS    held_n  VGP     VSS  sg13_lv_nmos w=2u     l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.7 pF of source gates
XSW_GPP  VGPS    held    VGP     VDDA sg13_lv_pmos w=4u     l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XHCP     VGPS    held_n  VDDA    VDDA sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sources off while held

* NMOS copy switch into the PMOS input branch
* It keeps a third off device under the pulled-up VGP in sleep, because the
* wide, long NMOS pair alone leaks about 40 nA at 85 C.
XNS_CP   VGP     PDB     DCP     VSS  sg13_lv_nmos w=2u     l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Calibration switch
XSW_CAL  ICAL    calen_n DCAL    VDDA sg13_lv_pmos w=6u     l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u ; VSD under 10 mV
XCI_N    calen_n CALEN   VSS     VSS  sg13_lv_nmos w=0.5u   l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCI_P    calen_n CALEN   VDDA    VDDA sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Half-LSB sink on ICAL
* HALF carries half a DAC unit, so the pin sees half a step less than the outputs.
XNH_D    HALF    HALF    VSS     VSS  sg13_lv_nmos w=1u     l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; weak inversion at 0.09 uA
XNH_M    nh      HALF    VSS     VSS  sg13_lv_nmos w=1u     l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSW_H    ICAL    HALFEN  nh      VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Range switches
* With RANGE high the second input unit and a second half-LSB diode join
* their lines, so the copies and the half-LSB sink carry half as much. With
* RANGE low both gates are clamped and their lines see drain junctions only.
XSR_G    GNIN2   RANGE   IMASTER VSS  sg13_lv_nmos w=0.5u   l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the unit's 1.5 pF takes about 10 ns and the dip of IMASTER does not kick the held outputs
XSR_C    GNIN2   RANGEB  VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XHC
XNH_D2   HALF    hg2     VSS     VSS  sg13_lv_nmos w=1u     l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; matches XNH_D
XSR_H    hg2     RANGE   HALF    VSS  sg13_lv_nmos w=0.5u   l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, one 10 um gate and no DC current
XSR_HC   hg2     RANGEB  VSS     VSS  sg13_lv_nmos w=0.5u   l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum clamp

* Cascode bias
* Both diodes are fed from uncascoded taps of the master, each near a quarter
* of it, so their bias tracks the trimmed current at every corner and code.
XNT_P    pt1     PDB     VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second off device in sleep, short for low leakage
XNT_PC   VBPC    IMASTER pt1     VSS  sg13_lv_nmos w=9.2u   l=6.5u ng=1 as=3.13p ad=3.13p ps=19.1u pd=19.1u ; 0.29 of IMASTER, at the input unit's length for less load
XPB_D    VBPC    VBPC    VDDA    VDDA sg13_lv_pmos w=6u     l=10u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u  ; gm/ID 6.5, unit VSD near 0.2 V

XNT_G    pt2     PDB     VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; second off device in sleep, short for low leakage
XNT_GC   vgt     IMASTER pt2     VSS  sg13_lv_nmos w=9.2u   l=6.5u ng=1 as=3.13p ad=3.13p ps=19.1u pd=19.1u ; 0.29 of IMASTER, at the input unit's length for less load
XPT_D    vgt     vgt     VDDA    VDDA sg13_lv_pmos w=5.45u  l=2u ng=1 as=1.85p ad=1.85p ps=11.6u pd=11.6u   ; quarter PMOS unit
XPT_M    VBNC    vgt     VDDA    VDDA sg13_lv_pmos w=5.45u  l=2u ng=1 as=1.85p ad=1.85p ps=11.6u pd=11.6u
XNB_D    VBNC    VBNC    VSS     VSS  sg13_lv_nmos w=2.4u   l=10u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; wider for less unit VDS at fast, about 0.15 V at slow and 0.22 V at fast

* Power-down clamps
XPD_GN   IMASTER PD      VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD_GS   VGN     PD      VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD_CN   VBNC    PD      VSS     VSS  sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD_GP   VGP     PDB     VDDA    VDDA sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD_GPS  VGPS    PDB     VDDA    VDDA sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; source gates off in sleep, with the clamp of the hold
XPD_CP   VBPC    PDB     VDDA    VDDA sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD_TP   vgt     PDB     VDDA    VDDA sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire loads, estimated
* IMASTER comes from the DAC, and ICAL leaves for the RBIAS pin.
CWIM     IMASTER VSS     20f
CWCAL    ICAL    VSS     100f

.ends bank_control
