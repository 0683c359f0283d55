* ==============================================================================
* merge_fingers.spice : hand-written case in Magic's netlist form
* ==============================================================================

.subckt case VDD VSS IN OUT BIAS
X0 OUT IN mid VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X1 mid IN OUT VSS sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
X2 OUT IN mid VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=40p ps=100u w=1u l=0.5u pre_layout=0
X4 mid BIAS VSS VSS sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=1u pre_layout=0
X5 mid BIAS VSS VSS sg13_lv_nmos ad=0.2p pd=1u as=0 ps=0 w=2u l=1u pre_layout=0
X6 OUT IN mid VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=1u l=1u pre_layout=0
X7 VDD BIAS OUT VDD sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X8 VDD BIAS OUT VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X9 VDD VDD VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=0.5u pre_layout=0
X10 BIAS BIAS BIAS VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X11 IN mid VSS rhigh l=10u w=1u
+ b=0
C0 OUT VSS 1f
C1 VSS OUT 2f
C2 IN OUT 0.5f
.ends case
