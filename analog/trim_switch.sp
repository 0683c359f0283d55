* ==============================================================================
* trim_switch.sp : cascodes and steering pairs of the trim DAC
* ==============================================================================

* Typed out by analog/trim_gen.py, do not edit by hand.

* CODEN is the complement of the code bit, from the interface inverters.

.subckt trim_switch VDDA VSS VBPC U0 U1 U2 U3 U4 U5 U6 CODEN0 CODEN1 CODEN2 CODEN3 CODEN4 CODEN5 CODEN6 IMASTER

* Bit 0
XC0      c0       VBPC     U0       VDDA  sg13_lv_pmos w=0.62u l=1u ng=1 as=0.211p ad=0.211p ps=1.92u pd=1.92u  ; cascode, unit density
XSON0    IMASTER  sel0_n   c0       VDDA  sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; steer to IMASTER
XSOFF0   VSS      sel0     c0       VDDA  sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; steer to dump
XIN0     sel0     CODEN0   VSS      VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP0     sel0     CODEN0   VDDA     VDDA  sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XBN0     sel0_n   sel0     VSS      VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP0     sel0_n   sel0     VDDA     VDDA  sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Bit 1
XC1      c1       VBPC     U1       VDDA  sg13_lv_pmos w=1.24u l=1u ng=1 as=0.422p ad=0.422p ps=3.16u pd=3.16u
XSON1    IMASTER  sel1_n   c1       VDDA  sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSOFF1   VSS      sel1     c1       VDDA  sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIN1     sel1     CODEN1   VSS      VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP1     sel1     CODEN1   VDDA     VDDA  sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XBN1     sel1_n   sel1     VSS      VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP1     sel1_n   sel1     VDDA     VDDA  sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Bit 2
XC2      c2       VBPC     U2       VDDA  sg13_lv_pmos w=2.48u l=1u ng=1 as=0.843p ad=0.843p ps=5.64u pd=5.64u
XSON2    IMASTER  sel2_n   c2       VDDA  sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSOFF2   VSS      sel2     c2       VDDA  sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIN2     sel2     CODEN2   VSS      VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP2     sel2     CODEN2   VDDA     VDDA  sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XBN2     sel2_n   sel2     VSS      VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP2     sel2_n   sel2     VDDA     VDDA  sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Bit 3
XC3      c3       VBPC     U3       VDDA  sg13_lv_pmos w=4.96u l=1u ng=1 as=1.69p ad=1.69p ps=10.6u pd=10.6u
XSON3    IMASTER  sel3_n   c3       VDDA  sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSOFF3   VSS      sel3     c3       VDDA  sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIN3     sel3     CODEN3   VSS      VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP3     sel3     CODEN3   VDDA     VDDA  sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XBN3     sel3_n   sel3     VSS      VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP3     sel3_n   sel3     VDDA     VDDA  sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Bit 4
XC4      c4       VBPC     U4       VDDA  sg13_lv_pmos w=9.92u l=1u ng=2 as=3.37p ad=1.88p ps=21.2u pd=10.7u
XSON4    IMASTER  sel4_n   c4       VDDA  sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSOFF4   VSS      sel4     c4       VDDA  sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN4     sel4     CODEN4   VSS      VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP4     sel4     CODEN4   VDDA     VDDA  sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XBN4     sel4_n   sel4     VSS      VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP4     sel4_n   sel4     VDDA     VDDA  sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Bit 5
XC5      c5       VBPC     U5       VDDA  sg13_lv_pmos w=19.84u l=1u ng=4 as=5.26p ad=3.77p ps=31.9u pd=21.4u
XSON5    IMASTER  sel5_n   c5       VDDA  sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XSOFF5   VSS      sel5     c5       VDDA  sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XIN5     sel5     CODEN5   VSS      VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP5     sel5     CODEN5   VDDA     VDDA  sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XBN5     sel5_n   sel5     VSS      VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP5     sel5_n   sel5     VDDA     VDDA  sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Bit 6
XC6      c6       VBPC     U6       VDDA  sg13_lv_pmos w=39.68u l=1u ng=8 as=9.03p ad=7.54p ps=53.2u pd=42.7u
XSON6    IMASTER  sel6_n   c6       VDDA  sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XSOFF6   VSS      sel6     c6       VDDA  sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
XIN6     sel6     CODEN6   VSS      VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIP6     sel6     CODEN6   VDDA     VDDA  sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XBN6     sel6_n   sel6     VSS      VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBP6     sel6_n   sel6     VDDA     VDDA  sg13_lv_pmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* Wire load, estimated
CWIM     IMASTER  VSS      80f

.ends trim_switch
