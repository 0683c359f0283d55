* ==============================================================================
* selbias.sp : analog top of the trimmed master bias
* ==============================================================================

* Pins named L_* face the co-simulated logic. Signals from the logic arrive at
* the corner's logic levels and meet an inverter on VDDA at once. Signals to
* the logic leave through inverters on VDDD. The bank holds every output off
* while READY is low.

.subckt selbias VDDA VSS VDDD VREF RBIAS ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 CLK SLEEP READY
+ L_CODE0 L_CODE1 L_CODE2 L_CODE3 L_CODE4 L_CODE5 L_CODE6 L_PD L_CALEN L_HALFEN L_CMPCLK L_READY L_RANGE
+ L_CMP L_RSTN L_CLK L_SLEEP

* Reference and POR
XREF     VDDA VSS pd pd_n vbp vbpc vbn ipor vbn ref_core
XPOR     VDDA VSS ipor rstn por

* Trim DAC
XDAC     VDDA VSS vbp vbpc code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 imaster half trim_dac

* Mirror bank
XBANK    VDDA VSS pd pd_n calen halfen range range_n ready_n imaster half ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 RBIAS vbn bank

* Comparator
XCMP     VDDA VSS RBIAS VREF cmpclk cmp comparator

* From the logic
XIC0     VDDA VSS L_CODE0  code_n0   iface_inv
XIC1     VDDA VSS L_CODE1  code_n1   iface_inv
XIC2     VDDA VSS L_CODE2  code_n2   iface_inv
XIC3     VDDA VSS L_CODE3  code_n3   iface_inv
XIC4     VDDA VSS L_CODE4  code_n4   iface_inv
XIC5     VDDA VSS L_CODE5  code_n5   iface_inv
XIC6     VDDA VSS L_CODE6  code_n6   iface_inv
XIPD1    VDDA VSS L_PD     pd_n      iface_inv
XIPD2    VDDA VSS pd_n     pd        iface_inv
XICE1    VDDA VSS L_CALEN  calen_n   iface_inv
XICE2    VDDA VSS calen_n  calen     iface_inv
XIHE1    VDDA VSS L_HALFEN halfen_n  iface_inv
XIHE2    VDDA VSS halfen_n halfen    iface_inv
XICK1    VDDA VSS L_CMPCLK cmpclk_n  iface_inv
XICK2    VDDA VSS cmpclk_n cmpclk    iface_inv
XIRD1    VDDA VSS L_READY  ready_n   iface_inv
XIRD2    VDDA VSS ready_n  READY     iface_inv
XIRG1    VDDA VSS L_RANGE  range_n   iface_inv
XIRG2    VDDA VSS range_n  range     iface_inv

* To the logic
XOCM1    VDDD VSS cmp      cmp_n     iface_inv
XOCM2    VDDD VSS cmp_n    L_CMP     iface_inv
XORS1    VDDD VSS rstn     rstn_n    iface_inv
XORS2    VDDD VSS rstn_n   L_RSTN    iface_inv
XOCK1    VDDD VSS CLK      clk_n     iface_inv
XOCK2    VDDD VSS clk_n    L_CLK     iface_inv
XOSL1    VDDD VSS SLEEP    sleep_n   iface_inv
XOSL2    VDDD VSS sleep_n  L_SLEEP   iface_inv

* Wire loads, estimated
CWREF    VREF  VSS 50f
CWRB     RBIAS VSS 100f
CWIP     ipor  VSS 20f

.ends selbias
