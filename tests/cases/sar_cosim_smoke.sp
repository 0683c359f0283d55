sar_cosim smoke test: Verilator SAR logic behind transistor inverters

* ==============================================================================
* sar_cosim_smoke.sp : co-simulated SAR logic with fixed cmp patterns
* ==============================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

.param vddd     = 1.2
.param cmp_low  = 0
.param cmp_high = 1.2

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------

.subckt inv in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u  ; logic inverter, twice the NMOS width
XMN out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.24p ad=0.24p ps=1.96u pd=1.96u  ; logic inverter, minimum length
.ends inv

* ------------------------------------------------------------------------------
* Supply and stimuli
* ------------------------------------------------------------------------------
* Every source drives its inverter through 1 kohm with 5 ns edges. The logic
* sees the inverted source, so clk rises at 0.5 us + k * 1 us and rst_n is
* released at 2 us.
*
* cmp changes at 0.25 us + k * 1 us, away from every clk edge. d_cosim drops
* an input change that follows, within the same timestep, another input change
* which produced an output, so a cmp change at a clk edge can be lost.

Vddd  vddd 0 {vddd}

Vclk    clk_src   0 PULSE({vddd} 0 0.5u 5n 5n 495n 1u)
Vrst    rst_src   0 PWL(0 {vddd} 2u {vddd} 2.005u 0)
Vsleep  sleep_src 0 PWL(0 {vddd} 8u {vddd} 8.005u 0 10u 0 10.005u {vddd} 24u {vddd} 24.005u 0 26u 0 26.005u {vddd})
Vcmp    cmp_src   0 PULSE({cmp_low} {cmp_high} 0.25u 5n 5n 995n 2u)

Rclk    clk_src   clk_in   1k
Rrst    rst_src   rst_in   1k
Rsleep  sleep_src sleep_in 1k
Rcmp    cmp_src   cmp_in   1k

Xinv_clk   clk_in   clk   vddd 0 inv
Xinv_rst   rst_in   rst_n vddd 0 inv
Xinv_sleep sleep_in sleep vddd 0 inv
Xinv_cmp   cmp_in   cmp   vddd 0 inv

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* Input and output order follows the packed vectors of sar_cosim, most
* significant bit first.

Aadc [cmp sleep rst_n clk] [cmp_d sleep_d rst_n_d clk_d] to_logic
.model to_logic adc_bridge in_low=0.4 in_high=0.8

Asar [cmp_d sleep_d rst_n_d clk_d]
+    [range_d cmp_clk_d half_en_d cal_en_d pd_d ready_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+    null sar_logic
.model sar_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so"

Adac [range_d cmp_clk_d half_en_d cal_en_d pd_d ready_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+    [range_a cmp_clk_a half_en_a cal_en_a pd_a ready_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a]
+    from_logic
.model from_logic dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
* Each output is read inverted (names ending in _b).

Xinv_range   range_a   range_b   vddd 0 inv
Xinv_cmp_clk cmp_clk_a cmp_clk_b vddd 0 inv
Xinv_half_en half_en_a half_en_b vddd 0 inv
Xinv_cal_en  cal_en_a  cal_en_b  vddd 0 inv
Xinv_pd      pd_a      pd_b      vddd 0 inv
Xinv_ready   ready_a   ready_b   vddd 0 inv
Xinv_code6   code6_a   code6_b   vddd 0 inv
Xinv_code5   code5_a   code5_b   vddd 0 inv
Xinv_code4   code4_a   code4_b   vddd 0 inv
Xinv_code3   code3_a   code3_b   vddd 0 inv
Xinv_code2   code2_a   code2_b   vddd 0 inv
Xinv_code1   code1_a   code1_b   vddd 0 inv
Xinv_code0   code0_a   code0_b   vddd 0 inv

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(rst_n) v(sleep) v(cmp) v(range_b) v(cmp_clk_b) v(half_en_b) v(cal_en_b) v(pd_b) v(ready_b)
+    v(code6_b) v(code5_b) v(code4_b) v(code3_b) v(code2_b) v(code1_b) v(code0_b)
tran 5n 27u 0 10n
wrdata sar_cosim_smoke.txt v(clk) v(rst_n) v(sleep) v(cmp) v(range_b) v(cmp_clk_b) v(half_en_b) v(cal_en_b)
+    v(pd_b) v(ready_b) v(code6_b) v(code5_b) v(code4_b) v(code3_b) v(code2_b) v(code1_b) v(code0_b)
quit
.endc

.end
