* ==============================================================================
* ref_core.sp : constant-gm beta multiplier reference, K = 4
* ==============================================================================

.subckt ref_core VDDA VSS PD PDB VBP VBPC VBN IPOR VBN2

* The gate of M2 comes out on its own pin (VBN2), which the top level joins to
* VBN. The loop bench breaks the positive feedback loop there.

* Core legs
* Leg A carries the NMOS diode M1, leg B the PMOS diode and M2 with RS.
* PMOS legs are 16 DAC units (1.26u/10u, gm/ID 10 at 0.18 uA each).
XMPA   pa     VBP    VDDA  VDDA  sg13_lv_pmos w=20.16u l=10u ng=16 as=4.21p ad=3.83p ps=29.4u pd=26.2u   ; 16 units, IREF = 16 IUNIT
XMPCA  VBN    VBPC   pa    VDDA  sg13_lv_pmos w=9.94u  l=1u  ng=1  as=3.38p ad=3.38p ps=20.6u pd=20.6u   ; cascode, gm/ID 18
XMNCA  VBN    vbnc   na    VSS   sg13_lv_nmos w=2.95u  l=1u  ng=1  as=1p    ad=1p    ps=6.58u pd=6.58u   ; cascode, gm/ID 18
XM1    na     VBN    VSS   VSS   sg13_lv_nmos w=42.8u  l=4u  ng=8  as=9.74p ad=8.13p ps=57.1u pd=45.8u   ; gm/ID 25 at 2.9 uA, 171 um2 for 0.2 mV of VT mismatch

XMPB   pb     VBP    VDDA  VDDA  sg13_lv_pmos w=20.16u l=10u ng=16 as=4.21p ad=3.83p ps=29.4u pd=26.2u   ; 16 units
XMPCB  VBP    VBPC   pb    VDDA  sg13_lv_pmos w=9.94u  l=1u  ng=1  as=3.38p ad=3.38p ps=20.6u pd=20.6u   ; cascode, gm/ID 18
XMNCB  VBP    vbnc   nb    VSS   sg13_lv_nmos w=2.95u  l=1u  ng=1  as=1p    ad=1p    ps=6.58u pd=6.58u   ; cascode, gm/ID 18
XM2    nb     VBN2   nrs   VSS   sg13_lv_nmos w=171.2u l=4u  ng=32 as=34.1p ad=32.5p ps=195u  pd=183u    ; K = 4, gm/ID 28
XRS    nrs    VSS    VSS         rhigh        w=2u     l=21.2u                                          ; RS about 14 kohm typical, 16 times the area of 0.5u/4.6u for 1% of I0

* Cascode bias
* Narrow long diodes fed from the PMOS mirror, so the bias tracks IREF and
* comes up as soon as the start-up pulls VBP low.
XMPN   vbnc   VBP    VDDA  VDDA  sg13_lv_pmos w=2.52u  l=10u ng=2  as=0.857p ad=0.479p ps=6.4u pd=3.28u  ; 2 units, 0.36 uA
XMNB   vbnc   vbnc   VSS   VSS   sg13_lv_nmos w=0.3u   l=16u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; gm/ID 6, VDS of M1 near 0.15 V
XMNPC  pnc    vbnc   VSS   VSS   sg13_lv_nmos w=0.3u   l=16u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copy of XMNB, 0.36 uA
XMNPCC VBPC   PDB    pnc   VSS   sg13_lv_nmos w=0.5u   l=0.5u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; second off device in sleep
XMPB2  VBPC   VBPC   VDDA  VDDA  sg13_lv_pmos w=0.9u   l=16u ng=1  as=0.306p ad=0.306p ps=2.48u pd=2.48u ; gm/ID 6, unit VSD near 0.2 V

* Start-up
XMSPD  sx     PD     VDDA  VDDA  sg13_lv_pmos w=0.5u   l=0.5u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; off in sleep
XMS1   st     VSS    sx    VDDA  sg13_lv_pmos w=0.5u   l=40u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u ; weak pull-up, about 0.2 uA
XMS2   st     VBN    VSS   VSS   sg13_lv_nmos w=10u    l=1u   ng=1 as=3.4p   ad=3.4p   ps=20.7u pd=20.7u ; M1 density, sinks about IREF once running
XMS3   VBP    st     s3    VSS   sg13_lv_nmos w=1u     l=1u   ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u ; pulls the PMOS diode on
XMS3E  s3     PDB    VSS   VSS   sg13_lv_nmos w=2u     l=0.13u ng=1 as=0.68p ad=0.68p  ps=4.68u pd=4.68u ; second off device in sleep
XMSDN  st     PD     VSS   VSS   sg13_lv_nmos w=0.5u   l=0.5u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* Power-down clamps
XMPD1  VBP    PDB    VDDA  VDDA  sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD2  VBPC   PDB    VDDA  VDDA  sg13_lv_pmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD3  VBN    PD     VSS   VSS   sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD4  vbnc   PD     VSS   VSS   sg13_lv_nmos w=1u     l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POR discharge copy
XMPOR  IPOR   VBN    VSS   VSS   sg13_lv_nmos w=4.4u   l=4u   ng=1 as=1.5p   ad=1.5p   ps=9.48u pd=9.48u ; M1 / 9.7, about 0.3 uA

* Wire loads, estimated
* VBPC runs across the trim array. VBP comes from the array's extraction.
CWVBPC VBPC   VDDA   60f
CWVBN  VBN    VSS    20f

.ends ref_core
