* ==============================================================================
* ref_core.sp : constant-gm beta multiplier reference, K = 4
* ==============================================================================

.subckt ref_core VDDA VSS PD PDB VBP VBPC VBN IPOR VBN2

* The gate of M2 comes out on its own pin (VBN2), which the top level joins to
* VBN. The loop bench breaks the positive feedback loop there.

XLEGS  VDDA VSS VBP VBPC VBN VBN2 vbnc VSS ref_legs
XCTRL  VDDA VSS PD PDB VBP VBPC VBN vbnc IPOR ref_control

.ends ref_core
