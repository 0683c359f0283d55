* ==============================================================================
* comparator_core.sp : StrongARM pair, latch and resets, drawn
* ==============================================================================

.subckt comparator_core VDDA VSS INP INN CLK OUTP OUTN

* Tail
XMT    tail   CLK    VSS    VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

* Input pair
XMIP   dp     INP    tail   VSS   sg13_lv_nmos w=12u   l=2u    ng=1 as=4.08p   ad=4.08p   ps=24.7u   pd=24.7u
XMIN   dn     INN    tail   VSS   sg13_lv_nmos w=12u   l=2u    ng=1 as=4.08p   ad=4.08p   ps=24.7u   pd=24.7u

* Cross-coupled latch
XMLNP  OUTP   OUTN   dp     VSS   sg13_lv_nmos w=2u    l=0.5u  ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u  ; tau 180 ps, 1.1 ns from 1 mV into 5 fF at slow (delay table)
XMLNN  OUTN   OUTP   dn     VSS   sg13_lv_nmos w=2u    l=0.5u  ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XMLPP  OUTP   OUTN   VDDA   VDDA  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XMLPN  OUTN   OUTP   VDDA   VDDA  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u

* Reset switches
XMRP   OUTP   CLK    VDDA   VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XMRN   OUTN   CLK    VDDA   VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XMRDP  dp     CLK    VDDA   VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XMRDN  dn     CLK    VDDA   VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

* Kick cancellation
* The dummies' channels empty as CLK rises while the pair's channels fill, and
* the reverse at reset, so little charge leaves the gates at either edge.
* Their area is a fifth of an input device, where the trip point stays within
* 0.1 mV of VREF at every corner for pin capacitances of 1.9 pF to 2.3 pF.
XMKP   CLK    INP    CLK    VSS   sg13_lv_nmos w=2.4u  l=2u    ng=1 as=0.816p  ad=0.816p  ps=5.48u   pd=5.48u
XMKN   CLK    INN    CLK    VSS   sg13_lv_nmos w=2.4u  l=2u    ng=1 as=0.816p  ad=0.816p  ps=5.48u   pd=5.48u

.ends comparator_core
