* ==============================================================================
* iface_inv.sp : interface inverter between the logic and the analog
* ==============================================================================

.subckt iface_inv VDD VSS A Y
XMP  Y  A  VDD  VDD  sg13_lv_pmos w=0.8u l=0.2u  ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; longer than minimum, a quarter of the leakage at 85 C
XMN  Y  A  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 41 ps fall, 53 ps rise into 2 fF, 85 ps and 122 ps into 10 fF at slow (delay table)
.ends iface_inv
