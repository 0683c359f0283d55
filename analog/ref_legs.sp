* ==============================================================================
* ref_legs.sp : matched legs of the beta multiplier, drawn
* ==============================================================================

.subckt ref_legs VDDA VSS VBP VBPC VBN VBN2 VBNC RSN

* RSN is the far end of RS, joined to VSS by the parent. The start-up bench
* measures the reference current there, since the extracted legs keep no
* device names. VBN2 is M2's gate, joined to VBN by the top level.

* PMOS legs, 16 DAC units each (1.26u/10u, gm/ID 10 at 0.18 uA)
XMPA   pa     VBP    VDDA  VDDA  sg13_lv_pmos w=20.16u l=10u ng=16 as=4.21p ad=3.83p ps=29.4u pd=26.2u   ; 16 units, IREF = 16 IUNIT
XMPB   pb     VBP    VDDA  VDDA  sg13_lv_pmos w=20.16u l=10u ng=16 as=4.21p ad=3.83p ps=29.4u pd=26.2u   ; 16 units

* Cascodes
XMPCA  VBN    VBPC   pa    VDDA  sg13_lv_pmos w=9.94u  l=1u  ng=1  as=3.38p ad=3.38p ps=20.6u pd=20.6u   ; gm/ID 18
XMPCB  VBP    VBPC   pb    VDDA  sg13_lv_pmos w=9.94u  l=1u  ng=1  as=3.38p ad=3.38p ps=20.6u pd=20.6u   ; gm/ID 18
XMNCA  VBN    VBNC   na    VSS   sg13_lv_nmos w=2.95u  l=1u  ng=1  as=1p    ad=1p    ps=6.58u pd=6.58u   ; gm/ID 18
XMNCB  VBP    VBNC   nb    VSS   sg13_lv_nmos w=2.95u  l=1u  ng=1  as=1p    ad=1p    ps=6.58u pd=6.58u   ; gm/ID 18

* NMOS pair, K = 4
XM1    na     VBN    VSS   VSS   sg13_lv_nmos w=42.8u  l=4u  ng=8  as=9.74p ad=8.13p ps=57.1u pd=45.8u   ; gm/ID 25 at 2.9 uA, 171 um2 for 0.2 mV of VT mismatch
XM2    nb     VBN2   nrs   VSS   sg13_lv_nmos w=171.2u l=4u  ng=32 as=34.1p ad=32.5p ps=195u  pd=183u    ; gm/ID 28, fingers interleaved 4 to 1 with M1
XRS    nrs    RSN    VSS         rhigh        w=2u     l=21.2u                                          ; about 14 kohm typical, 16 times the area of 0.5u/4.6u for 1% of I0

.ends ref_legs
