* ==============================================================================
* comparator_logic.sp : pulse generator, SR latch and buffers of the comparator
* ==============================================================================

.subckt comparator_logic VDDA VSS INN CMPCLK CMP INNF CLK OUTP OUTN

* CMPCLK buffer
* PMOS devices outside the latch core are 0.5 um long, which cuts their
* leakage at 85 C about tenfold against minimum length.
XMCN1  clkb   CMPCLK VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  ; 110 ps fall, 220 ps rise into 7 fF at slow (delay table)
XMCP1  clkb   CMPCLK VDDA   VDDA  sg13_lv_pmos w=0.6u  l=0.5u  ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* Clock driver
XMCN2  CLK    pulseb VSS    VSS   sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u  ; 170 ps fall, 420 ps rise into 40 fF at slow (delay table)
XMCP2  CLK    pulseb VDDA   VDDA  sg13_lv_pmos w=1.6u  l=0.5u  ng=1 as=0.544p  ad=0.544p  ps=3.88u   pd=3.88u

* Reference input network
* INN gets the source impedance of the RBIAS pin (60 kohm, 2 pF and its wire),
* so the kickback is alike on both gates. The pin's parts are off chip and do
* not move with the corners, so the network uses the kit's steadiest ones: rppd
* moves 9% and an NMOS capacitor in inversion 3%, where rhigh moved 40% and
* cap_cmim 10% and shifted the trip point by up to 1.2 mV. The capacitor's gate
* leaks 8 nA at fast, 0.5 mV across the resistor, which its size allows for.
XRREF  INN    INNF   VSS          rppd         w=0.5u  l=115u   ; 58.6 kohm at tt
XMCREF VSS    INNF   VSS    VSS   sg13_lv_nmos w=10u   l=17.9u ng=1 as=3.4p    ad=3.4p    ps=20.7u   pd=20.7u  ; 2.11 pF at 0.6 V, sized for the trip point at tt

* Output inverters
* They give OUTP and OUTN equal loads whatever the latch holds, so the last
* decision leaves no imbalance for the next one.
XMAN1  setp   OUTP   VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  ; 88 ps fall, 180 ps rise into 5 fF at slow (delay table)
XMAP1  setp   OUTP   VDDA   VDDA  sg13_lv_pmos w=0.6u  l=0.5u  ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XMAN2  setn   OUTN   VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XMAP2  setn   OUTN   VDDA   VDDA  sg13_lv_pmos w=0.6u  l=0.5u  ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* SR latch
XMSN1  q      setp   VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  ; 115 ps fall, 240 ps rise into 8 fF at slow (delay table)
XMSN2  q      qb     VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XMSP1  sq     setp   VDDA   VDDA  sg13_lv_pmos w=1.2u  l=0.5u  ng=1 as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u
XMSP2  q      qb     sq     VDDA  sg13_lv_pmos w=1.2u  l=0.5u  ng=1 as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u
XMSN3  qb     setn   VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XMSN4  qb     q      VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XMSP3  sqb    setn   VDDA   VDDA  sg13_lv_pmos w=1.2u  l=0.5u  ng=1 as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u
XMSP4  qb     q      sqb    VDDA  sg13_lv_pmos w=1.2u  l=0.5u  ng=1 as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u

* CMP buffer
XMON1  cmpb   q      VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  ; 88 ps fall, 180 ps rise into 5 fF at slow (delay table)
XMOP1  cmpb   q      VDDA   VDDA  sg13_lv_pmos w=0.6u  l=0.5u  ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XMON2  CMP    cmpb   VSS    VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u  ; 48 ps fall, 91 ps rise into 2 fF at slow (delay table)
XMOP2  CMP    cmpb   VDDA   VDDA  sg13_lv_pmos w=1.2u  l=0.5u  ng=1 as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u

* Balancing load on qb
XMDN   qbl    qb     VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XMDP   qbl    qb     VDDA   VDDA  sg13_lv_pmos w=0.6u  l=0.5u  ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* Evaluation pulse delay
* The latch evaluates for 60 ns (fast) to 128 ns (slow) after the rising edge
* of CMPCLK and then resets, so the reset kick on INP has more than 850 ns to
* decay before the next decision. The delay node falls, so the inverter's
* threshold, lowest against VDDA at the fast corner, stretches the pulse there
* and offsets part of the rhigh and MIM spread.
XRDL   clkb   delay  VSS          rhigh        w=0.5u  l=73u
XCDL   delay  VSS                 cap_cmim     w=18u   l=18u
XMDLN  delayb delay  VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  ; 180 ps rise into 5 fF at slow, after the RC (delay table)
XMDLP  delayb delay  VDDA   VDDA  sg13_lv_pmos w=0.6u  l=0.5u  ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* Pulse gate
XMGN1  pulse  clkb   VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  ; 69 ps fall, 130 ps rise into 3 fF at slow (delay table)
XMGN2  pulse  delayb VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XMGP1  gate   clkb   VDDA   VDDA  sg13_lv_pmos w=1.2u  l=0.5u  ng=1 as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u
XMGP2  pulse  delayb gate   VDDA  sg13_lv_pmos w=1.2u  l=0.5u  ng=1 as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u
XMPN   pulseb pulse  VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  ; 110 ps fall, 220 ps rise into 7 fF at slow (delay table)
XMPP   pulseb pulse  VDDA   VDDA  sg13_lv_pmos w=0.6u  l=0.5u  ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* Wire loads, estimated
* CLK runs from the driver to the drawn core.
CWCLK  CLK    VSS    3f

.ends comparator_logic
