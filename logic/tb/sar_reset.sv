// =============================================================================
// sar_reset.sv : unknown SAR outputs after reset from every state
// =============================================================================

`timescale 1ns/1ps

module sar_reset;

    // =========================================================================
    // Constants
    // =========================================================================

    localparam int PERIOD      = 1000;        // ns, 1 MHz clk
    localparam int SAMPLE      = 900;         // ns after a rising edge
    localparam int WATCHDOG    = 100_000_000; // ns
    localparam int MOST_LINES  = 40;

    // Rising clk edges counted from the release of rst_n
    localparam int EDGE_RANGE  = 11;
    localparam int EDGE_SEARCH = 13;
    localparam int EDGE_LAST   = 23;

    // States told apart by the outputs before reset
    localparam int SYNC_OR_START = 0;
    localparam int SETTLE        = 1;
    localparam int COARSE        = 2;
    localparam int SEARCH        = 3;
    localparam int VERIFY        = 4;
    localparam int DONE          = 5;

    // =========================================================================
    // Design under test
    // =========================================================================

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       sleep = 1'b0;
    logic       cmp   = 1'b0;
    logic [6:0] code;
    logic       range, ready, pd, cal_en, half_en, cmp_clk;

    always #(PERIOD / 2) clk = ~clk;

    sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .sleep   (sleep),
        .cmp     (cmp),
        .code    (code),
        .range   (range),
        .ready   (ready),
        .pd      (pd),
        .cal_en  (cal_en),
        .half_en (half_en),
        .cmp_clk (cmp_clk)
    );

    // =========================================================================
    // Counting
    // =========================================================================

    int    unknown_bits = 0;
    int    cases        = 0;
    int    lines        = 0;
    string case_name;
    bit    reached [6];

    task automatic count_unknown(input string when);
        logic [12:0] outputs;
        int          found;
        outputs = {range, cmp_clk, half_en, cal_en, pd, ready, code};
        found   = 0;
        foreach (outputs[index])
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) found++;
        unknown_bits += found;
        if (found > 0 && lines < MOST_LINES) begin
            lines++;
            $display("UNKNOWN %s, %0d ns, %s: range %b cmp_clk %b half_en %b cal_en %b pd %b ready %b code %b",
                     case_name, $time, when, range, cmp_clk, half_en, cal_en, pd, ready, code);
        end
    endtask

    initial begin
        #(WATCHDOG);
        $fatal(1, "sar_reset time-out in %s", case_name);
    end

    // =========================================================================
    // One case
    // =========================================================================

    // The design is brought to the state at request rising edges after the
    // release of rst_n, with cmp held at level all the way, and rst_n falls
    // phase ns after that edge. Edge 0 stands for the release itself, which
    // lies 200 ns after a rising edge, so that case falls 50 ns earlier.
    task automatic reset_from(input int request, input int phase, input logic asleep,
                              input logic level);
        case_name = $sformatf("edge %0d phase %0d sleep %b cmp %b", request, phase, asleep, level);
        cases++;

        // Known start
        @(posedge clk);
        #200 rst_n = 1'b0;
        #1 count_unknown("first reset");
        sleep = asleep;
        cmp   = level;
        repeat (2) @(posedge clk);
        #200 rst_n = 1'b1;

        // Approach
        if (request == 0) begin
            #(phase - 50 - 1);
        end else begin
            repeat (request) @(posedge clk);
            #(phase - 1);
        end

        if (level === 1'b0 || level === 1'b1) begin
            if (ready === 1'b1)                                reached[DONE]          = 1'b1;
            else if (cal_en === 1'b1 && half_en === 1'b0)      reached[VERIFY]        = 1'b1;
            else if (cal_en === 1'b1 && request < EDGE_RANGE)  reached[SETTLE]        = 1'b1;
            else if (cal_en === 1'b1 && request < EDGE_SEARCH) reached[COARSE]        = 1'b1;
            else if (cal_en === 1'b1)                          reached[SEARCH]        = 1'b1;
            else if (cal_en === 1'b0)                          reached[SYNC_OR_START] = 1'b1;
        end

        // Reset and hold
        #1 rst_n = 1'b0;
        #1 count_unknown("reset asserted");
        for (int half = 0; half < 4; half++) begin
            #(PERIOD / 2);
            count_unknown("reset held");
        end

        // Release, up to the range decision
        @(posedge clk);
        #200 rst_n = 1'b1;
        for (int edge_count = 1; edge_count < EDGE_RANGE; edge_count++) begin
            @(posedge clk);
            #(SAMPLE);
            count_unknown($sformatf("edge %0d after release", edge_count));
        end

        sleep = 1'b0;
        cmp   = 1'b0;
    endtask

    // =========================================================================
    // Cases
    // =========================================================================

    logic levels [4] = '{1'b0, 1'b1, 1'bx, 1'bz};

    initial begin
        for (int request = 0; request <= EDGE_LAST; request++)
            for (int phase = 200; phase < PERIOD; phase += 500)
                for (int asleep = 0; asleep < 2; asleep++)
                    for (int index = 0; index < 4; index++)
                        reset_from(request, phase, asleep, levels[index]);

        // A state never reached makes the count meaningless, so no figure is printed
        foreach (reached[index])
            if (!reached[index])
                $fatal(1, "no reset case started from state group %0d", index);

        $display("%0d reset cases, 13 output bits each", cases);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
