* ==============================================================================
* trim_dac.sp : 7-bit binary trim DAC, parent of array and switch
* ==============================================================================

.subckt trim_dac VDDA VSS VBP VBPC CODEN0 CODEN1 CODEN2 CODEN3 CODEN4 CODEN5 CODEN6 IMASTER HALF
XARRAY VDDA VSS VBP u0 u1 u2 u3 u4 u5 u6 HALF trim_array
XSWITCH VDDA VSS VBPC u0 u1 u2 u3 u4 u5 u6 CODEN0 CODEN1 CODEN2 CODEN3 CODEN4 CODEN5 CODEN6 IMASTER trim_switch
.ends trim_dac
