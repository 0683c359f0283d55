* ==============================================================================
* ref_control.sp : start-up, cascode bias and clamps of the reference
* ==============================================================================

.subckt ref_control VDDA VSS PD PDB VBP VBPC VBN VBNC IPOR

* Cascode bias
* Narrow long diodes fed from the PMOS mirror, so the bias tracks IREF and
* comes up as soon as the start-up pulls VBP low.
XMPN   VBNC   VBP    VDDA  VDDA  sg13_lv_pmos w=2.52u  l=10u ng=2  as=0.857p ad=0.479p ps=6.4u pd=3.28u  ; 2 units, 0.36 uA
XMNB   VBNC   VBNC   VSS   VSS   sg13_lv_nmos w=0.3u   l=16u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; gm/ID 6, VDS of M1 near 0.15 V
XMNPC  pnc    VBNC   VSS   VSS   sg13_lv_nmos w=1.2u   l=16u ng=1  as=0.408p ad=0.408p ps=3.08u pd=3.08u ; four times XMNB, 1.4 uA
XMNPCC VBPC   PDB    pnc   VSS   sg13_lv_nmos w=0.5u   l=0.5u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; second off device in sleep
XMPB2  VBPC   VBPC   VDDA  VDDA  sg13_lv_pmos w=3.6u   l=16u ng=1  as=1.22p  ad=1.22p  ps=7.88u pd=7.88u ; gm/ID 6, unit VSD near 0.2 V

* Start-up
* The start-up pulls both PMOS gate lines, VBP weakly and VBPC hard, so the
* cascodes conduct as soon as VBP moves and the legs follow it down. It lets
* go once the cascode bias, which the PMOS mirror itself feeds, carries a few
* percent of its current. Released any later, VBP overshoots below its
* operating point on wake, and every output with it.
XMSPD  sx     PD     VDDA  VDDA  sg13_lv_pmos w=0.5u   l=0.5u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; off in sleep
XMS1   st     VSS    sx    VDDA  sg13_lv_pmos w=0.5u   l=40u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; weak pull-up, about 0.2 uA
XMS2   st     VBNC   VSS   VSS   sg13_lv_nmos w=4u     l=16u  ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u ; 13 times XMNB, outruns XMS1 at 4% of the bias current
XMS3   VBP    st     s3    VSS   sg13_lv_nmos w=0.5u   l=16u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; about 2 uA, below IREF, so the PMOS diode clamps VBP
XMS4   VBPC   st     s3    VSS   sg13_lv_nmos w=0.5u   l=4u   ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; overruns XMPB2, cascodes on
XMS3E  s3     PDB    VSS   VSS   sg13_lv_nmos w=2u     l=0.13u ng=1 as=0.68p ad=0.68p  ps=4.68u pd=4.68u ; second off device in sleep
XMSDN  st     PD     VSS   VSS   sg13_lv_nmos w=0.5u   l=0.5u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* Power-down clamps
XMPD1  VBP    PDB    VDDA  VDDA  sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD2  VBPC   PDB    VDDA  VDDA  sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD3  VBN    PD     VSS   VSS   sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD4  VBNC   PD     VSS   VSS   sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POR discharge copy
XMPOR  IPOR   VBN    VSS   VSS   sg13_lv_nmos w=4.4u   l=4u   ng=1 as=1.5p   ad=1.5p   ps=9.48u pd=9.48u ; M1 / 9.7, about 0.3 uA

* Wire loads, estimated
* VBPC runs across the trim array. VBP comes from the array's extraction.
CWVBPC VBPC   VDDA   60f
CWVBN  VBN    VSS    10f

.ends ref_control
