selbias model loop: Verilog-A loop model with the SAR logic, calibration against RBIAS

* ==============================================================================
* model_loop.sp : calibration of the loop model
* ==============================================================================

.control
pre_osdi $ROOT/build/model/selbias.osdi
.endc

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
* The model needs no ramp, so the supplies are steady and the POR is a reset
* source that releases the logic between two clock edges.

VDDA   vdda      0 {vdd}
VCLK   clk_src   0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
VRSTN  l_rstn    0 PWL(0 0 2.2u 0 2.205u {vddd})
VSLEEP l_sleep   0 0

VREFS  vref_src  0 0.6
RREF   vref_src  vref  1k
CREF   vref      0     1p

* RBIAS and its pin capacitance are off chip; the wire is the top level's
RBIAS  rbias     0     {rbias}
CBIAS  rbias     0     2p
CWRB   rbias     0     100f

* ------------------------------------------------------------------------------
* Loop model
* ------------------------------------------------------------------------------

NLOOP  vdda 0 l_code0 l_code1 l_code2 l_code3 l_code4 l_code5 l_code6 l_halfen l_range rbias vref cmp_live loop
.model loop selbias_loop i0={i0} ratio={ratio} ihalf={ihalf} ratio2={ratio2} ihalf2={ihalf2} offset={offset}

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* The flop holds the model's decision from one CMPCLK edge to the next, as the
* comparator's SR latch does. Without it the search oscillates whenever the pin
* crosses the threshold within a bit's period.

AIN  [cmp_live l_sleep l_rstn clk_src] [d_live d_sleep d_rstn d_clk] to_logic
.model to_logic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd}

AHOLD d_live d_cmpclk null null d_cmp null latch
.model latch d_dff clk_delay=2n

ASAR [d_cmp d_sleep d_rstn d_clk]
+    [d_range d_cmpclk d_halfen d_calen d_pd d_ready d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+    null sar_logic
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

AOUT [d_range d_halfen d_calen d_ready d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+    [l_range l_halfen l_calen l_ready l_code6 l_code5 l_code4 l_code3 l_code2 l_code1 l_code0]
+    from_logic
.model from_logic dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(rbias) v(vref) v(l_ready) v(l_range) v(l_halfen) v(l_calen)
+    v(l_code0) v(l_code1) v(l_code2) v(l_code3) v(l_code4) v(l_code5) v(l_code6)
tran 10n 30u 0 20n
write model_loop.raw
.endc

.end
