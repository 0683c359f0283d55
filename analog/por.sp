* ==============================================================================
* por.sp : power-on reset timed by the reference current
* ==============================================================================

.subckt por VDDA VSS IPOR RSTN

* Timing capacitor
XCT    VDDA   IPOR   cap_cmim     w=47u   l=47u                                                               ; 3.3 pF, 3.4 us at fast to 7.2 us at slow after IPOR starts

* Trigger
* The output rises once IPOR falls below an NMOS threshold plus a diode drop,
* 0.3 V at fast and 0.6 V at slow. The capacitor then swings further where the
* discharge current is larger, and the delay spreads 2.5 to 1 from slow to fast
* against 4.8 to 1 in the current. The load is switched off by the node itself,
* so a node at VDDA reads as reset at any supply.
XTL    load   VSS    VDDA   VDDA  sg13_lv_pmos w=0.15u l=40u   ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     ; 0.1 uA to 0.18 uA
XTS    trip   IPOR   load   VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XTN    trip   IPOR   shift  VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XTD    shift  shift  VSS    VSS   sg13_lv_nmos w=16u   l=1u    ng=4 as=4.24p  ad=3.04p  ps=26.1u pd=17.5u     ; 0.03 V of shift at fast, 0.16 V at slow
XTF    trip   trip_n VDDA   VDDA  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     ; hysteresis

* Output buffer
XBP1   trip_n trip   VDDA   VDDA  sg13_lv_pmos w=0.3u  l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     ; 120 ps rise, 40 ps fall into 1 fF at slow (delay table)
XBN1   trip_n trip   VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBP2   RSTN   trip_n VDDA   VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u     ; 200 ps rise, 230 ps fall into 22 fF at slow (delay table)
XBN2   RSTN   trip_n VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Keeper
XKN    IPOR   RSTN   VSS    VSS   sg13_lv_nmos w=0.15u l=0.5u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u     ; small gate, 0.3 nA of gate leakage at fast

* Supply-loss clear
* Node hold keeps its charge when VDDA collapses. While VDDA is below about
* half of hold, the inverter that hold supplies turns the bridge on, which
* empties the timing capacitor and pulls the trigger low, so even a short drop
* to 0 V starts a full reset on the next ramp. Without it the node is clamped
* near -0.3 V during the drop and the capacitor keeps that charge.
XCD    VDDA   VDDA   hold   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCH    hold   VSS           cap_cmim     w=10u   l=10u                                                               ; 150 fF
XCP    clear  VDDA   hold   hold  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     ; own well on hold
XCN    clear  VDDA   VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCS1   VDDA   clear  link   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCS2   link   clear  IPOR   VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCY    trip   clear  VSS    VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Wire loads, estimated
* RSTN runs to the logic interface.
CWRST  RSTN   VSS    20f

.ends por
