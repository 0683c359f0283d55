* ==============================================================================
* comparator.sp : StrongARM comparator with SR latch
* ==============================================================================

.subckt comparator VDDA VSS INP INN CMPCLK CMP

* CMPCLK buffer
XMCN1  clkb   CMPCLK VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XMCP1  clkb   CMPCLK VDDA   VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.288p ad=0.288p ps=2.16u pd=2.16u
XMCN2  clk    clkb   VSS    VSS   sg13_lv_nmos w=0.8u  l=0.13u ng=1 as=0.384p ad=0.384p ps=2.56u pd=2.56u
XMCP2  clk    clkb   VDDA   VDDA  sg13_lv_pmos w=1.6u  l=0.13u ng=1 as=0.768p ad=0.768p ps=4.16u pd=4.16u

* Tail
XMT    tail   clk    VSS    VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=1.96u pd=1.96u

* Reference input network
* INN gets the same source impedance as the RBIAS pin (60 kohm, 2 pF and its
* wire), so kickback dips both gates alike and leaves no systematic offset.
XRREF  INN    innf   VSS          rhigh        w=0.5u  l=18u
XCREF  innf   VSS                 cap_cmim     w=39u   l=39u

* Input pair
XMIP   dp     INP    tail   VSS   sg13_lv_nmos w=12u   l=2u    ng=1 as=5.76p  ad=5.76p  ps=24.96u pd=24.96u
XMIN   dn     innf   tail   VSS   sg13_lv_nmos w=12u   l=2u    ng=1 as=5.76p  ad=5.76p  ps=24.96u pd=24.96u

* Cross-coupled latch
XMLNP  outp   outn   dp     VSS   sg13_lv_nmos w=2u    l=0.5u  ng=1 as=0.96p  ad=0.96p  ps=4.96u pd=4.96u
XMLNN  outn   outp   dn     VSS   sg13_lv_nmos w=2u    l=0.5u  ng=1 as=0.96p  ad=0.96p  ps=4.96u pd=4.96u
XMLPP  outp   outn   VDDA   VDDA  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.96p  ad=0.96p  ps=4.96u pd=4.96u
XMLPN  outn   outp   VDDA   VDDA  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.96p  ad=0.96p  ps=4.96u pd=4.96u

* Reset switches
XMRP   outp   clk    VDDA   VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=1.96u pd=1.96u
XMRN   outn   clk    VDDA   VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=1.96u pd=1.96u
XMRDP  dp     clk    VDDA   VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=1.96u pd=1.96u
XMRDN  dn     clk    VDDA   VDDA  sg13_lv_pmos w=0.5u  l=0.13u ng=1 as=0.24p  ad=0.24p  ps=1.96u pd=1.96u

* SR latch
XMSN1  q      outn   sq     VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.288p ad=0.288p ps=2.16u pd=2.16u
XMSN2  sq     qb     VSS    VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.288p ad=0.288p ps=2.16u pd=2.16u
XMSP1  q      outn   VDDA   VDDA  sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.192p ad=0.192p ps=1.76u pd=1.76u
XMSP2  q      qb     VDDA   VDDA  sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.192p ad=0.192p ps=1.76u pd=1.76u
XMSN3  qb     outp   sqb    VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.288p ad=0.288p ps=2.16u pd=2.16u
XMSN4  sqb    q      VSS    VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.288p ad=0.288p ps=2.16u pd=2.16u
XMSP3  qb     outp   VDDA   VDDA  sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.192p ad=0.192p ps=1.76u pd=1.76u
XMSP4  qb     q      VDDA   VDDA  sg13_lv_pmos w=0.4u  l=0.13u ng=1 as=0.192p ad=0.192p ps=1.76u pd=1.76u

* CMP buffer
XMON1  cmpb   q      VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XMOP1  cmpb   q      VDDA   VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.288p ad=0.288p ps=2.16u pd=2.16u
XMON2  CMP    cmpb   VSS    VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.288p ad=0.288p ps=2.16u pd=2.16u
XMOP2  CMP    cmpb   VDDA   VDDA  sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.576p ad=0.576p ps=3.36u pd=3.36u

* Balancing load on qb
XMDN   qbl    qb     VSS    VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XMDP   qbl    qb     VDDA   VDDA  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.288p ad=0.288p ps=2.16u pd=2.16u

* Wire loads, estimated
CWCLK  clk    VSS    5f
CWOUTP outp   VSS    2f
CWOUTN outn   VSS    2f

.ends comparator
