* ==============================================================================
* trim_array.sp : unit PMOS mirrors of the trim DAC
* ==============================================================================

* Typed out by analog/trim_gen.py, do not edit by hand.

* VSS is the substrate tie ring around the well, with no device on it.

.subckt trim_array VDDA VSS VBP U0 U1 U2 U3 U4 U5 U6 UH

* Bit 0, 1 units
XU0_0    U0       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u  ; unit, gm/ID 10

* Bit 1, 2 units
XU1_0    U1       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u  ; unit, gm/ID 10
XU1_1    U1       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u

* Bit 2, 4 units
XU2_0    U2       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u  ; unit, gm/ID 10
XU2_1    U2       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU2_2    U2       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU2_3    U2       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u

* Bit 3, 8 units
XU3_0    U3       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u  ; unit, gm/ID 10
XU3_1    U3       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU3_2    U3       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU3_3    U3       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU3_4    U3       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU3_5    U3       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU3_6    U3       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU3_7    U3       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u

* Bit 4, 16 units
XU4_0    U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u  ; unit, gm/ID 10
XU4_1    U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU4_2    U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU4_3    U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU4_4    U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU4_5    U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU4_6    U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU4_7    U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU4_8    U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU4_9    U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU4_10   U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU4_11   U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU4_12   U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU4_13   U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU4_14   U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU4_15   U4       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u

* Bit 5, 32 units
XU5_0    U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u  ; unit, gm/ID 10
XU5_1    U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_2    U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_3    U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_4    U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_5    U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_6    U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_7    U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_8    U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_9    U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_10   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_11   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_12   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_13   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_14   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_15   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_16   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_17   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_18   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_19   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_20   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_21   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_22   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_23   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_24   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_25   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_26   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_27   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_28   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_29   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_30   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU5_31   U5       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u

* Bit 6, 64 units
XU6_0    U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u  ; unit, gm/ID 10
XU6_1    U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_2    U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_3    U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_4    U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_5    U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_6    U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_7    U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_8    U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_9    U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_10   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_11   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_12   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_13   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_14   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_15   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_16   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_17   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_18   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_19   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_20   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_21   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_22   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_23   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_24   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_25   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_26   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_27   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_28   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_29   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_30   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_31   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_32   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_33   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_34   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_35   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_36   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_37   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_38   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_39   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_40   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_41   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_42   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_43   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_44   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_45   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_46   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_47   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_48   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_49   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_50   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_51   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_52   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_53   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_54   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_55   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_56   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_57   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_58   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_59   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_60   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_61   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_62   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XU6_63   U6       VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u

* Half-LSB unit, two units in series
XUH_0    uh_mid   VBP      VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUH_1    UH       VBP      uh_mid   VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u  ; half of IUNIT

* Dummies, off
XUD_0    VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_1    VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_2    VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_3    VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_4    VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_5    VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_6    VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_7    VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_8    VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_9    VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_10   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_11   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_12   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_13   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_14   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_15   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_16   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_17   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_18   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_19   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_20   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_21   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_22   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_23   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_24   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_25   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_26   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_27   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_28   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_29   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_30   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_31   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_32   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_33   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_34   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_35   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_36   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_37   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_38   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_39   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_40   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_41   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_42   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_43   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_44   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_45   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_46   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_47   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_48   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_49   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_50   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_51   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_52   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_53   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_54   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_55   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_56   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_57   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_58   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_59   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_60   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_61   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_62   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_63   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_64   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_65   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_66   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_67   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_68   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_69   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_70   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_71   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_72   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_73   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_74   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_75   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_76   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_77   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_78   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_79   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_80   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_81   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_82   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_83   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_84   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_85   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_86   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_87   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_88   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_89   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_90   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_91   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_92   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_93   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_94   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u
XUD_95   VDDA     VDDA     VDDA     VDDA  sg13_lv_pmos w=1.26u l=10u ng=1 as=0.428p ad=0.428p ps=3.2u pd=3.2u

.ends trim_array
