* ==============================================================================
* bank_mirror.sp : matched units and cascodes of the bank, drawn
* ==============================================================================

.subckt bank_mirror VDDA VSS DIN DCP ISNK0 ISNK1 ISNK2 ISNK3 DPIN ISRC0 ISRC1 DCAL
+ GNIN GNIN2 GNCP GNS0 GNS1 GNS2 GNS3 GPIN GPS0 GPS1 GPCAL
+ CN CNS0 CNS1 CNS2 CNS3 CP CPS0 CPS1 CPCAL

* Every unit gate and every output cascode gate has its own port, so the
* switches, holds and enables around the mirror need no new drawing.

* NMOS sink and copy unit 52.8u/11.33u, gm/ID 14 at 10 uA, 1.8 times the area
* of the former 39.6u/8.5u unit at the same W/L, for the sink to copy ratio
* NMOS input unit 27u/6.5u, 0.29 of the copy's area, so IMASTER keeps its load
* NMOS cascode 20.32u/2u, gm/ID 18, long for little DIBL between 0.35 V and vgp
* PMOS unit 43.52u/4u, gm/ID 12 at 10 uA, twice the area of the former
* 30.8u/2.83u unit at the same W/L. Three and four times the area put the VGP
* pole past the settling row of the calibration copy.
* PMOS cascode 24u/1u, gm/ID 16

* NMOS input branch
XNC_IN   DIN     CN      nin     VSS  sg13_lv_nmos w=10.16u l=1u   ng=2 as=3.45p ad=1.93p ps=21.7u pd=10.9u 
* The kit's model gives a long, narrow finger more current per square than a
* short, wide one, so the input unit has W/L 4.15 against the copy's 4.66 to
* reach the copy's VGS at the same current. Two wide fingers keep that ratio
* within 2.5% over the corners, where narrow ones drift by about 9%.
XNU_IN   nin     GNIN    VSS     VSS  sg13_lv_nmos w=27u    l=6.5u  ng=2 as=9.18p ad=9.18p ps=55.4u pd=55.4u

* Range unit
* Its gate is switched in bank_control, so with RANGE low it is off and DIN
* sees only the cascode's drain junction.
XNC_IN2  DIN     CN      nin2    VSS  sg13_lv_nmos w=10.16u l=1u   ng=2 as=3.45p ad=1.93p ps=21.7u pd=10.9u ; as XNC_IN
XNU_IN2  nin2    GNIN2   VSS     VSS  sg13_lv_nmos w=27u    l=6.5u  ng=2 as=9.18p ad=9.18p ps=55.4u pd=55.4u ; equal to XNU_IN, so the copies carry half

* NMOS copy into the PMOS input branch
XNC_CP   DCP     CN      ncp     VSS  sg13_lv_nmos w=20.32u l=2u   ng=2 as=6.91p ad=3.86p ps=42u   pd=21.1u
XNU_CP   ncp     GNCP    VSS     VSS  sg13_lv_nmos w=52.8u  l=11.33u ng=8 as=17.95p ad=17.95p ps=111u pd=111u

* NMOS sinks
XNC_S0   ISNK0   CNS0    ns0     VSS  sg13_lv_nmos w=20.32u l=2u   ng=2 as=6.91p ad=3.86p ps=42u   pd=21.1u
XNU_S0   ns0     GNS0    VSS     VSS  sg13_lv_nmos w=52.8u  l=11.33u ng=8 as=17.95p ad=17.95p ps=111u pd=111u
XNC_S1   ISNK1   CNS1    ns1     VSS  sg13_lv_nmos w=20.32u l=2u   ng=2 as=6.91p ad=3.86p ps=42u   pd=21.1u
XNU_S1   ns1     GNS1    VSS     VSS  sg13_lv_nmos w=52.8u  l=11.33u ng=8 as=17.95p ad=17.95p ps=111u pd=111u
XNC_S2   ISNK2   CNS2    ns2     VSS  sg13_lv_nmos w=20.32u l=2u   ng=2 as=6.91p ad=3.86p ps=42u   pd=21.1u
XNU_S2   ns2     GNS2    VSS     VSS  sg13_lv_nmos w=52.8u  l=11.33u ng=8 as=17.95p ad=17.95p ps=111u pd=111u
XNC_S3   ISNK3   CNS3    ns3     VSS  sg13_lv_nmos w=20.32u l=2u   ng=2 as=6.91p ad=3.86p ps=42u   pd=21.1u
XNU_S3   ns3     GNS3    VSS     VSS  sg13_lv_nmos w=52.8u  l=11.33u ng=8 as=17.95p ad=17.95p ps=111u pd=111u

* PMOS input branch
XPU_IN   pin     GPIN    VDDA    VDDA sg13_lv_pmos w=43.52u l=4u    ng=8  as=9.9p ad=8.27p ps=55.3u pd=44.4u
XPC_IN   DPIN    CP      pin     VDDA sg13_lv_pmos w=24u    l=1u    ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* PMOS sources
XPU_S0   ps0     GPS0    VDDA    VDDA sg13_lv_pmos w=43.52u l=4u    ng=8  as=9.9p ad=8.27p ps=55.3u pd=44.4u
XPC_S0   ISRC0   CPS0    ps0     VDDA sg13_lv_pmos w=24u    l=1u    ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
XPU_S1   ps1     GPS1    VDDA    VDDA sg13_lv_pmos w=43.52u l=4u    ng=8  as=9.9p ad=8.27p ps=55.3u pd=44.4u
XPC_S1   ISRC1   CPS1    ps1     VDDA sg13_lv_pmos w=24u    l=1u    ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* Calibration copy
XPU_CAL  pcal    GPCAL   VDDA    VDDA sg13_lv_pmos w=43.52u l=4u    ng=8  as=9.9p ad=8.27p ps=55.3u pd=44.4u
XPC_CAL  DCAL    CPCAL   pcal    VDDA sg13_lv_pmos w=24u    l=1u    ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

.ends bank_mirror
