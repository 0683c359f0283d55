* comp_trip : comparator trip point against VREF, slow input ramp
* ==============================================================================
* comp_trip.sp : comparator trip point, slow input ramp
* ==============================================================================

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* INP climbs 0.1 mV per clock cycle from VREF - 20 mV, after 5 settling cycles.
* The clock stops after the ramp so the idle current can be read at the end.

.param vref      = 0.6
.param span      = 20m
.param cycles    = 400
.param lead      = 5
.param period    = 1u
.param ramp_start = {lead*period}
.param ramp_stop = {(lead+cycles)*period}
.param first_edge = 0.5u
.param stop_time = {(lead+cycles+11)*period}

* Supply, with the comparator's own current sensed apart
VDDA   vdda   0      {vdd}
VIDD   vdda   vddc   0

* Clock, 5 ns edges through 1 kohm into the driving inverter
VCLK   clksrc 0      pulse({vdd} 0 {first_edge} 5n 5n 495n {period} {lead+cycles+1})
RCLK   clksrc clkin  1k
XMDN   cmpclk clkin  0      0     sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.288p ad=0.288p ps=2.16u pd=2.16u
XMDP   cmpclk clkin  vdda   vdda  sg13_lv_pmos w=1.2u  l=0.13u ng=1 as=0.576p ad=0.576p ps=3.36u pd=3.36u

* VREF through 1 kohm with 1 pF on the pin
VREF   vrefsrc 0     {vref}
RREF   vrefsrc inn   1k
CREF   inn    0      1p

* INP ramp through the pin impedance, 60 kohm with 2 pF and the wire
VINP   inpsrc 0      pwl(0 {vref-span} {ramp_start} {vref-span} {ramp_stop} {vref+span})
RINP   inpsrc inp    60k
CINP   inp    0      2p
CWINP  inp    0      0.3p

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------

XDUT   vddc   0      inp    inn    cmpclk cmp   comparator
XMLN   cmpl   cmp    0      0     sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.144p ad=0.144p ps=1.56u pd=1.56u
XMLP   cmpl   cmp    vdda   vdda  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.288p ad=0.288p ps=2.16u pd=2.16u

.tran 10n {stop_time} 0 50n

.control
set num_threads=1
save v(inp) v(inn) v(xdut.innf) v(cmpclk) v(cmp) v(vdda) i(vidd)
run
write comp_trip.raw
.endc

.end
