* ==============================================================================
* comparator.sp : pulsed StrongARM comparator with SR latch
* ==============================================================================

.subckt comparator VDDA VSS INP INN CMPCLK CMP

* CMPCLK buffer
* PMOS devices outside the latch core are 0.5 um long, which cuts their
* leakage at 85 C about tenfold against minimum length.
XMCN1  clkb   CMPCLK VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  ; 110 ps fall, 220 ps rise into 7 fF at slow (delay table)
XMCP1  clkb   CMPCLK VDDA   VDDA  sg13_lv_pmos w=0.6u  l=0.5u  ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

* Clock driver
XMCN2  clk    pulseb VSS    VSS   sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u  ; 170 ps fall, 420 ps rise into 40 fF at slow (delay table)
XMCP2  clk    pulseb VDDA   VDDA  sg13_lv_pmos w=1.6u  l=0.5u  ng=1 as=0.544p  ad=0.544p  ps=3.88u   pd=3.88u

* Tail
XMT    tail   clk    VSS    VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

* Reference input network
* INN gets the same source impedance as the RBIAS pin (60 kohm, 2 pF and its
* wire), so what is left of the kickback decays alike on both gates.
XRREF  INN    innf   VSS          rhigh        w=0.5u  l=18u
XCREF  innf   VSS                 cap_cmim     w=39u   l=39u

* Input pair
XMIP   dp     INP    tail   VSS   sg13_lv_nmos w=12u   l=2u    ng=1 as=4.08p   ad=4.08p   ps=24.7u   pd=24.7u
XMIN   dn     innf   tail   VSS   sg13_lv_nmos w=12u   l=2u    ng=1 as=4.08p   ad=4.08p   ps=24.7u   pd=24.7u

* Cross-coupled latch
XMLNP  outp   outn   dp     VSS   sg13_lv_nmos w=2u    l=0.5u  ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u  ; tau 180 ps, 1.1 ns from 1 mV into 5 fF at slow (delay table)
XMLNN  outn   outp   dn     VSS   sg13_lv_nmos w=2u    l=0.5u  ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XMLPP  outp   outn   VDDA   VDDA  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XMLPN  outn   outp   VDDA   VDDA  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u

* Reset switches
XMRP   outp   clk    VDDA   VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XMRN   outn   clk    VDDA   VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XMRDP  dp     clk    VDDA   VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XMRDN  dn     clk    VDDA   VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

* Output inverters
* They give outp and outn equal loads whatever the latch holds, so the last
* decision leaves no imbalance for the next one.
XMAN1  setp   outp   VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u  ; 88 ps fall, 180 ps rise into 5 fF at slow (delay table)
XMAP1  setp   outp   VDDA   VDDA  sg13_lv_pmos w=0.6u  l=0.5u  ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u
XMAN2  setn   outn   VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XMAP2  setn   outn   VDDA   VDDA  sg13_lv_pmos w=0.6u  l=0.5u  ng=1 as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u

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

* The pulse and kick devices follow the core, so adding or resizing them leaves
* the mismatch draws of the core devices unchanged.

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

* Kick cancellation
* The dummies' channels empty as clk rises while the pair's channels fill, and
* the reverse at reset, so little charge leaves the gates at either edge. The
* MIM replica then matches the pin without its 10% corner showing as offset.
* Their area is a fifth of an input device, where the trip point stays within
* 0.1 mV of VREF at every corner for pin capacitances of 1.9 pF to 2.3 pF.
XMKP   clk    INP    clk    VSS   sg13_lv_nmos w=2.4u  l=2u    ng=1 as=0.816p  ad=0.816p  ps=5.48u   pd=5.48u
XMKN   clk    innf   clk    VSS   sg13_lv_nmos w=2.4u  l=2u    ng=1 as=0.816p  ad=0.816p  ps=5.48u   pd=5.48u

* Wire loads, estimated
CWCLK  clk    VSS    5f
CWOUTP outp   VSS    2f
CWOUTN outn   VSS    2f

.ends comparator
