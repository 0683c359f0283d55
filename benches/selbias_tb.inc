* ==============================================================================
* selbias_tb.inc : sources, loads and logic around the whole circuit
* ==============================================================================

* The including deck sets the supplies vdda and vddd and the sleep_src source.

.include $ROOT/benches/blocks.inc

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

VCLK   clk_src   0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
RCLK   clk_src   clk   1k
RSLEEP sleep_src sleep 1k

VREFS  vref_src  0 0.6
RREF   vref_src  vref  1k
CREF   vref      0     1p

* RBIAS and its pin capacitance are off chip
RBIAS  rbias     0     {rbias}
CBIAS  rbias     0     2p

* ------------------------------------------------------------------------------
* Output loads
* ------------------------------------------------------------------------------
* Sources return their current to vdda, so i(vdda) excludes the delivered
* source currents and the sinks draw from their own 0.35 V supplies.

VSNK0  snk0 0 0.35
VSNK1  snk1 0 0.35
VSNK2  snk2 0 0.35
VSNK3  snk3 0 0.35
CSNK0  snk0 0 1p
CSNK1  snk1 0 1p
CSNK2  snk2 0 1p
CSNK3  snk3 0 1p
VSRC0  vdda src0 0.35
VSRC1  vdda src1 0.35
CSRC0  src0 0 1p
CSRC1  src1 0 1p

* The load nodes start where their sources hold them, so the run begins with
* no charging spike through the load sources.
.ic v(snk0)=0.35 v(snk1)=0.35 v(snk2)=0.35 v(snk3)=0.35 v(src0)=-0.35 v(src1)=-0.35

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

XDUT vdda 0 vddd vref rbias snk0 snk1 snk2 snk3 src0 src1 clk sleep ready
+ l_code0 l_code1 l_code2 l_code3 l_code4 l_code5 l_code6 l_pd l_calen l_halfen l_cmpclk l_ready l_range
+ l_cmp l_rstn l_clk l_sleep selbias

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* The vectors follow sar_cosim, most significant bit first.

AIN  [l_cmp l_sleep l_rstn l_clk] [d_cmp d_sleep d_rstn d_clk] to_logic
.model to_logic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd}

ASAR [d_cmp d_sleep d_rstn d_clk]
+    [d_range d_cmpclk d_halfen d_calen d_pd d_ready d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+    null sar_logic
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

AOUT [d_range d_cmpclk d_halfen d_calen d_pd d_ready d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+    [l_range l_cmpclk l_halfen l_calen l_pd l_ready l_code6 l_code5 l_code4 l_code3 l_code2 l_code1 l_code0]
+    from_logic
.model from_logic dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
