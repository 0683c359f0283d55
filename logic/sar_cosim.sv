// =============================================================================
// sar_cosim.sv : sar with packed ports for d_cosim
// =============================================================================

module sar_cosim (
    input  logic [3:0]  in,
    output logic [12:0] out
);

    // in = {cmp, sleep, rst_n, clk}
    // out = {range, cmp_clk, half_en, cal_en, pd, ready, code[6:0]}
    sar u_sar (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .sleep   (in[2]),
        .cmp     (in[3]),
        .code    (out[6:0]),
        .ready   (out[7]),
        .pd      (out[8]),
        .cal_en  (out[9]),
        .half_en (out[10]),
        .cmp_clk (out[11]),
        .range   (out[12])
    );

endmodule
