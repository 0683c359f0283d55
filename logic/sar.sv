// =============================================================================
// sar.sv : trim search, sleep control and reset synchroniser
// =============================================================================

module sar #(
    parameter logic [6:0] D0 = 7'd54
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic       cmp,
    output logic [6:0] code,
    output logic       range,
    output logic       ready,
    output logic       pd,
    output logic       cal_en,
    output logic       half_en,
    output logic       cmp_clk
);

    typedef enum logic [2:0] {
        START  = 3'd0,
        SETTLE = 3'd1,
        COARSE = 3'd2,
        SEARCH = 3'd3,
        VERIFY = 3'd4,
        DONE   = 3'd5
    } state_t;

    localparam logic [2:0] SETTLE_LAST = 3'd7;
    localparam logic [2:0] COARSE_LAST = 3'd1;
    localparam logic [2:0] BIT_MSB     = 3'd6;

    localparam logic [6:0] RANGE_CODE  = 7'd40;
    localparam logic [6:0] SEARCH_CODE = 7'd64;

    // Reset synchroniser
    logic [1:0] sync_q;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync_q <= 2'b00;
        else        sync_q <= {sync_q[0], 1'b1};

    assign rst_sync_n = sync_q[1];

    // Search registers
    // count holds the settle cycles in SETTLE and COARSE and the bit under
    // test in SEARCH.
    state_t     state;
    logic [2:0] count;
    logic [6:0] code_q;
    logic       range_q;
    logic [6:0] bit_mask;
    logic [6:0] trial;
    logic       range_live;

    // Live trial code
    // The bit under test follows cmp directly and the next lower bit is set,
    // so the DAC moves within nanoseconds of each decision.
    assign bit_mask = 7'b1 << count;
    assign trial    = (code_q & ~bit_mask) | (cmp ? bit_mask : 7'b0) | (bit_mask >> 1);

    // Live range
    // The strobe on the last settle edge compares the pin at code 40 with full
    // gain, and cmp low (pin above VREF) selects half gain. RANGE follows the
    // latched decision as soon as it arrives and is registered at the end of
    // the first COARSE cycle, so the mirror and the DAC settle at code 64 over
    // both COARSE cycles. A flop on the strobe edge would take the previous
    // decision.
    assign range_live = (state == COARSE && count == 3'd0) ? ~cmp : range_q;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            state   <= START;
            count   <= 3'd0;
            code_q  <= D0;
            range_q <= 1'b0;
        end else begin
            case (state)
                START: begin
                    state  <= SETTLE;
                    count  <= 3'd0;
                    code_q <= RANGE_CODE;
                end
                SETTLE: begin
                    if (count == SETTLE_LAST) begin
                        state  <= COARSE;
                        count  <= 3'd0;
                        code_q <= SEARCH_CODE;
                    end else begin
                        count <= count + 3'd1;
                    end
                end
                COARSE: begin
                    range_q <= range_live;
                    if (count == COARSE_LAST) begin
                        state <= SEARCH;
                        count <= BIT_MSB;
                    end else begin
                        count <= count + 3'd1;
                    end
                end
                SEARCH: begin
                    code_q <= trial;
                    if (count == 3'd0) state <= VERIFY;
                    else               count <= count - 3'd1;
                end
                VERIFY:  state <= DONE;
                default: state <= DONE;
            endcase
        end

    // Outputs
    assign code    = (state == SEARCH) ? trial : code_q;
    assign range   = range_live;
    assign cal_en  = (state == SETTLE) || (state == COARSE) || (state == SEARCH) || (state == VERIFY);
    assign half_en = (state == SETTLE) || (state == COARSE) || (state == SEARCH);
    assign ready   = (state == DONE);
    assign pd      = sleep & ready;

    // Comparator clock gate
    // The enable covers the last settle cycle, so the range is decided on the
    // edge that enters COARSE. It is low in the first COARSE cycle, which keeps
    // the range decision in the comparator's latch, and high in the second, so
    // bit 6 at code 64 is compared on the edge that enters SEARCH. The verify
    // cycle ends with the last pulse.
    logic gate_en;
    logic gate_q;

    assign gate_en = ((state == SETTLE) && (count == SETTLE_LAST))
                   || ((state == COARSE) && (count == COARSE_LAST))
                   || (state == SEARCH) || (state == VERIFY);

    always_latch
        if (!rst_sync_n) gate_q = 1'b0;
        else if (!clk)   gate_q = gate_en;

    assign cmp_clk = clk & gate_q;

endmodule
