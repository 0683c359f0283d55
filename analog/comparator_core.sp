* ==============================================================================
* comparator_core.sp : StrongARM pair, latch and resets, drawn
* ==============================================================================

.subckt comparator_core VDDA VSS INP INN CLK OUTP OUTN

* Tail
XMT    tail   CLK    VSS    VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

* Input pair
XMIP   dp     INP    tail   VSS   sg13_lv_nmos w=24u   l=4u    ng=1 as=8.16p   ad=8.16p   ps=48.7u   pd=48.7u  ; four times 12u/2u at the same W/L and gm/ID (4.2 to 6.3 at VGS 0.6 V, gm/ID table), decides in 5.5 ns from 0.2 mV at slow
XMIN   dn     INN    tail   VSS   sg13_lv_nmos w=24u   l=4u    ng=1 as=8.16p   ad=8.16p   ps=48.7u   pd=48.7u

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
* the reverse at reset. Their channels are on while the comparator is idle and
* load the RBIAS pin, 47 fF for each um of width, so they stay at a twentieth
* of the pair's area and return about 18 fC of its 410 fC. The rest is made
* alike on both gates by the reference input network.
XMKP   CLK    INP    CLK    VSS   sg13_lv_nmos w=1.2u  l=4u    ng=1 as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u  ; gate shared with the pair, so the same length
XMKN   CLK    INN    CLK    VSS   sg13_lv_nmos w=1.2u  l=4u    ng=1 as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u

.ends comparator_core
