// =============================================================================
// sar_bench.sv : self-checking SAR bench around a loop model
// =============================================================================

`timescale 1ns/1ps

module sar_bench;

    // =========================================================================
    // Constants
    // =========================================================================

    localparam int  PERIOD      = 1000;        // ns, 1 MHz clk
    localparam int  SAMPLE      = 900;         // ns after a rising edge
    localparam real DAC_DELAY   = 50.0;        // ns, code to settled pin
    localparam real CMP_DELAY   = 2.0;         // ns, cmp_clk edge to cmp
    localparam int  WATCHDOG    = 100_000_000; // ns
    localparam int  MOST_LINES  = 40;

    // Rising clk edges counted from the release of rst_n
    localparam int  EDGE_SETTLE = 3;
    localparam int  EDGE_RANGE  = 11;
    localparam int  EDGE_SEARCH = 13;
    localparam int  EDGE_VERIFY = 20;
    localparam int  EDGE_READY  = 21;
    localparam int  EDGE_WAKE   = 23;
    localparam int  EDGE_LAST   = 26;
    localparam int  PULSES      = 10;

    localparam logic [6:0] RESET_CODE = 7'd54;
    localparam logic [6:0] RANGE_CODE = 7'd40;
    localparam logic [6:0] START_CODE = 7'd64;

    localparam real VREF = 0.6;

    // I0 at code 64, typical, slow and fast
    function automatic real corner_i0(input int corner);
        case (corner % 3)
            0:       return 12.02e-6;
            1:       return 6.95e-6;
            default: return 26.14e-6;
        endcase
    endfunction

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
    // Bookkeeping
    // =========================================================================

    int    failures = 0;
    int    checks   = 0;
    int    searches = 0;
    string case_name = "power-up";
    logic  decided [7][2];
    logic  ranged [2];

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= MOST_LINES)
                $display("FAIL %s, %0d ns: %s", case_name, $time, what);
            else if (failures == MOST_LINES + 1)
                $display("FAIL further failures are counted but not listed");
        end
    endtask

    task automatic finish_bench;
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    endtask

    initial begin
        #(WATCHDOG);
        check(1'b0, "bench time-out");
        finish_bench;
    end

    // =========================================================================
    // Loop model
    // =========================================================================
    // The half-LSB unit sinks current from the pin while half_en is high, as in
    // the bank, so the search rounds to the nearest code. RANGE halves the pin
    // current and the half-LSB with it.

    real  i0    = 12.02e-6;
    real  ratio = 1.0;
    real  ihalf = 12.02e-6 / 128.0;
    real  rbias = 60e3;
    real  trip  = VREF;
    real  pin   = 0.0;
    event loop_changed;

    function automatic real pin_current(input logic [6:0] value, input logic half, input logic coarse);
        return (ratio * i0 * value / 64.0 - ((half === 1'b1) ? ihalf : 0.0)) / ((coarse === 1'b1) ? 2.0 : 1.0);
    endfunction

    always @(code or half_en or range or loop_changed)
        pin <= #(DAC_DELAY) pin_current(code, half_en, range) * rbias;

    // Comparator with its SR latch
    // A pin exactly at the trip point gives a seeded random decision, as a
    // metastable latch would.
    int  tie_seed     = 11;
    int  ties_met     = 0;
    real last_strobe  = -1.0;
    int  pulses       = 0;

    always @(posedge cmp_clk) begin : comparator
        logic decision;
        if (pin == trip) begin
            decision = $random(tie_seed);
            ties_met++;
        end else begin
            decision = pin < trip;
        end
        last_strobe = $realtime;
        pulses++;
        cmp <= #(CMP_DELAY) decision;
    end

    // =========================================================================
    // Monitors
    // =========================================================================

    always @(cmp)
        check($realtime == last_strobe + CMP_DELAY, "cmp changed between cmp_clk edges");

    always @(posedge cmp_clk)
        check(clk === 1'b1 && $time % PERIOD == PERIOD / 2, "cmp_clk rose away from a clk edge");

    always @(negedge cmp_clk)
        check($time % PERIOD == 0 || rst_n === 1'b0, "cmp_clk fell away from a clk edge");

    always @(posedge pd)
        check(ready === 1'b1 && sleep === 1'b1, "pd rose without ready and sleep");

    // Every trial and the range decision lie within the hold
    always @(code or range)
        #0.1 check(ready !== 1'b1, $sformatf("code %0d or range %b changed with ready high", code, range));

    // =========================================================================
    // Loop settings and expected codes
    // =========================================================================

    int seed = 5;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 100001) / 100000.0;
    endfunction

    task automatic set_loop(input real new_i0, input real new_ratio, input real half_steps,
                            input real offset, input real new_rbias);
        i0    = new_i0;
        ratio = new_ratio;
        ihalf = half_steps * new_ratio * new_i0 / 64.0;
        trip  = VREF + offset;
        rbias = new_rbias;
        -> loop_changed;
    endtask

    // RBIAS that puts the ideal full-gain code at target steps, and back
    function automatic real rbias_for(input real target);
        return trip * 64.0 / (ratio * i0 * target);
    endfunction

    function automatic real ideal_code;
        return trip * 64.0 / (ratio * i0 * rbias);
    endfunction

    // Full-gain targets on either side of the range decision
    function automatic real side_target(input logic coarse);
        return coarse ? uniform(0.5, 39.0) : uniform(40.0, 126.5);
    endfunction

    // Codes 1 to 127 whose pin lies below the trip point, and those exactly on it
    function automatic int codes_below(input logic coarse);
        int count = 0;
        for (int value = 1; value < 128; value++)
            if (pin_current(value, 1'b1, coarse) * rbias < trip) count++;
        return count;
    endfunction

    function automatic int codes_on(input logic coarse);
        int count = 0;
        for (int value = 1; value < 128; value++)
            if (pin_current(value, 1'b1, coarse) * rbias == trip) count++;
        return count;
    endfunction

    // RBIAS that puts the pin at code value exactly on the trip point
    // The quotient is stepped by single ulps, because trip / I * I need not
    // round back to trip. Returns 0 where no value within 32 ulps does.
    function automatic real rbias_on_trip(input int value, input logic coarse);
        real per_ohm, guess, candidate;
        per_ohm = pin_current(value, 1'b1, coarse);
        guess   = trip / per_ohm;
        for (int step = 0; step < 64; step++) begin
            candidate = $bitstoreal($realtobits(guess) + ((step % 2) ? -(step + 1) / 2 : step / 2));
            if (per_ohm * candidate == trip) return candidate;
        end
        return 0.0;
    endfunction

    // =========================================================================
    // Driving and following one search
    // =========================================================================

    task automatic check_reset_outputs(input string when);
        check(code === RESET_CODE && range === 1'b0 && ready === 1'b0 && cal_en === 1'b0
              && half_en === 1'b0 && pd === 1'b0 && cmp_clk === 1'b0,
              $sformatf("%s: code %0d range %b ready %b cal_en %b half_en %b pd %b cmp_clk %b",
                        when, code, range, ready, cal_en, half_en, pd, cmp_clk));
    endtask

    // Code scaled to full gain within half a step of the chosen range
    task automatic check_target(input real target);
        real error;
        error = code / (range ? 2.0 : 1.0) - target;
        if (error < 0.0) error = -error;
        check(error <= (range ? 0.25 : 0.5) + 1e-6,
              $sformatf("code %0d with range %b is %.4f steps from target %.4f", code, range, error, target));
    endtask

    // rst_n is held low over two rising edges and released 200 ns after the next
    task automatic hold_and_release;
        int pulses_before;
        pulses_before = pulses;
        repeat (2) begin
            @(posedge clk);
            #(SAMPLE);
            check_reset_outputs("in reset");
        end
        check(pulses == pulses_before, "cmp_clk pulsed in reset");
        @(posedge clk);
        #200 rst_n = 1'b1;
    endtask

    task automatic start_search;
        @(posedge clk);
        #200 rst_n = 1'b0;
        #1 check_reset_outputs("reset asserted");
        hold_and_release;
    endtask

    // Follows one search edge by edge from the release of rst_n. Sleep rises
    // at sleep_edge and falls at wake_edge, and rst_n falls at reset_edge, each
    // phase ns after that edge. Edge 0 stands for the release itself, which
    // lies 200 ns after a rising edge, so that reset falls 50 ns earlier. A
    // search interrupted by reset returns just after rst_n falls. The final
    // code must lie within the bounds of the range chosen, and the range must
    // follow the pin at code 40 unless that pin is exactly on the trip point.
    task automatic follow(input int sleep_edge, input int wake_edge, input int reset_edge,
                          input int phase);
        logic [6:0] held, expected, mask;
        logic       expect_cal, expect_half, expect_ready, expect_range, chosen, range_tie;
        int         bit_index, expect_pulses, wait_left;
        int         low [2];
        int         high [2];
        real        boundary;

        for (int coarse = 0; coarse < 2; coarse++) begin
            low[coarse]  = codes_below(coarse);
            high[coarse] = low[coarse] + codes_on(coarse);
        end
        boundary     = pin_current(RANGE_CODE, 1'b1, 1'b0) * rbias;
        range_tie    = (boundary == trip);
        expect_range = (boundary > trip);
        chosen       = 1'b0;

        pulses     = 0;
        held       = START_CODE;
        if (reset_edge == 0) begin
            #(phase - 50) rst_n = 1'b0;
            return;
        end

        for (int edge_count = 1; edge_count <= EDGE_LAST; edge_count++) begin
            @(posedge clk);
            wait_left = SAMPLE;

            if (edge_count == reset_edge) begin
                #(phase) rst_n = 1'b0;
                return;
            end

            if (edge_count == sleep_edge || edge_count == wake_edge) begin
                #(phase) sleep = (edge_count == sleep_edge);
                #1 check(pd === (sleep && ready),
                         $sformatf("pd %b right after sleep %b with ready %b", pd, sleep, ready));
                wait_left = SAMPLE - phase - 1;
            end

            #(wait_left);

            // Expected outputs
            expected     = RESET_CODE;
            expect_cal   = 1'b0;
            expect_half  = 1'b0;
            expect_ready = 1'b0;
            if (edge_count == EDGE_RANGE) begin
                chosen = ~cmp;
                ranged[chosen] = 1'b1;
                check(range_tie || chosen == expect_range,
                      $sformatf("range %b chosen with the pin at %.6f V at code 40, trip %.6f V",
                                chosen, boundary, trip));
            end
            if (edge_count >= EDGE_SETTLE && edge_count < EDGE_RANGE) begin
                expected    = RANGE_CODE;
                expect_cal  = 1'b1;
                expect_half = 1'b1;
            end else if (edge_count >= EDGE_RANGE && edge_count < EDGE_SEARCH) begin
                expected    = START_CODE;
                expect_cal  = 1'b1;
                expect_half = 1'b1;
            end else if (edge_count >= EDGE_SEARCH && edge_count < EDGE_VERIFY) begin
                bit_index   = 6 - (edge_count - EDGE_SEARCH);
                mask        = 7'b1 << bit_index;
                expected    = (held & ~mask) | (cmp ? mask : 7'b0) | (mask >> 1);
                expect_cal  = 1'b1;
                expect_half = 1'b1;
                decided[bit_index][cmp] = 1'b1;
                held        = expected;
            end else if (edge_count == EDGE_VERIFY) begin
                expected    = held;
                expect_cal  = 1'b1;
            end else if (edge_count >= EDGE_READY) begin
                expected     = held;
                expect_ready = 1'b1;
            end

            check(code === expected && range === (edge_count >= EDGE_RANGE && chosen)
                  && cal_en === expect_cal && half_en === expect_half
                  && ready === expect_ready && pd === (sleep && expect_ready),
                  $sformatf("edge %0d: code %0d range %b ready %b cal_en %b half_en %b pd %b, expected %0d %b %b %b %b %b",
                            edge_count, code, range, ready, cal_en, half_en, pd, expected,
                            edge_count >= EDGE_RANGE && chosen, expect_ready, expect_cal, expect_half,
                            sleep && expect_ready));

            // One pulse decides the range, the next comes after two settle cycles
            if (edge_count < EDGE_RANGE)       expect_pulses = 0;
            else if (edge_count < EDGE_SEARCH) expect_pulses = 1;
            else                               expect_pulses = edge_count - EDGE_SEARCH + 2;
            if (expect_pulses > PULSES) expect_pulses = PULSES;
            check(pulses == expect_pulses,
                  $sformatf("edge %0d: %0d cmp_clk pulses, expected %0d", edge_count, pulses, expect_pulses));

            if (edge_count == EDGE_READY) begin
                check(^code !== 1'bx && code >= low[chosen] && code <= high[chosen],
                      $sformatf("final code %0d with range %b, expected %0d to %0d",
                                code, chosen, low[chosen], high[chosen]));
                if (!range_tie && low[1] >= RANGE_CODE)
                    check(code >= RANGE_CODE, $sformatf("final code %0d below 40 with range %b", code, chosen));
                searches++;
            end
        end
    endtask

    task automatic search(input string name, input int sleep_edge, input int wake_edge,
                          input int phase);
        case_name = name;
        start_search;
        follow(sleep_edge, wake_edge, -1, phase);
        sleep = 1'b0;
    endtask

    // Searches with the half step, copy ratio and offset drawn at random and
    // the full-gain target between low and high
    task automatic spread_searches(input string name, input int count, input real low, input real high);
        real half_steps, gain, offset;
        for (int index = 0; index < count; index++) begin
            half_steps = uniform(0.4, 0.6);
            gain       = uniform(0.93, 1.07);
            offset     = uniform(-42e-3, 42e-3);
            set_loop(corner_i0(index), gain, half_steps, offset, 60e3);
            rbias = rbias_for(uniform(low, high));
            -> loop_changed;
            search($sformatf("%s %0d", name, index), -1, -1, 0);
        end
    endtask

    // Reset phase ns after edge request of one search, asleep or awake, and a
    // second search to its end
    task automatic reset_during(input int request, input int phase, input int asleep,
                                input real first, input real second);
        rbias = rbias_for(first);
        -> loop_changed;
        sleep = asleep;
        start_search;
        follow(-1, -1, request, phase);
        #1 check_reset_outputs("reset asserted");
        rbias = rbias_for(second);
        -> loop_changed;
        hold_and_release;
        follow(-1, EDGE_WAKE, -1, 300);
        sleep = 1'b0;
    endtask

    // Long sleep after ready, then wake, with code and range held all through
    task automatic hold_through_sleep(input int cycles);
        logic [6:0] held_code;
        logic       held_range;
        int         pulses_before;

        held_code     = code;
        held_range    = range;
        pulses_before = pulses;
        @(posedge clk);
        #300 sleep = 1'b1;
        repeat (cycles) begin
            @(posedge clk);
            #(SAMPLE);
            check(pd === 1'b1 && ready === 1'b1 && code === held_code && range === held_range
                  && cal_en === 1'b0 && half_en === 1'b0,
                  $sformatf("asleep: code %0d range %b ready %b pd %b cal_en %b half_en %b",
                            code, range, ready, pd, cal_en, half_en));
        end
        @(posedge clk);
        #300 sleep = 1'b0;
        repeat (3) begin
            @(posedge clk);
            #(SAMPLE);
            check(pd === 1'b0 && ready === 1'b1 && code === held_code && range === held_range,
                  $sformatf("awake: code %0d range %b ready %b pd %b", code, range, ready, pd));
        end
        check(pulses == pulses_before, "cmp_clk pulsed in sleep or after wake");
    endtask

    // =========================================================================
    // Cases
    // =========================================================================

    int   corner, tie_low, tie_high, ties_before;
    int   tie_ranges [2];
    real  target, offset, gain, half_steps;
    logic coarse;

    initial begin
        for (int index = 0; index < 7; index++) begin
            decided[index][0] = 1'b0;
            decided[index][1] = 1'b0;
        end
        ranged[0]     = 1'b0;
        ranged[1]     = 1'b0;
        tie_ranges[0] = 0;
        tie_ranges[1] = 0;

        // Whole code range, exact half step
        for (int pass = 0; pass < 2; pass++)
            for (int value = 0; value < 128; value++) begin
                corner = (value + pass) % 3;
                offset = pass ? ((value % 2) ? 3.7e-3 : -3.7e-3) : 0.0;
                gain   = pass ? ((value % 2) ? 1.03 : 0.97) : 1.0;
                target = value + ((value == 0) ? uniform(0.05, 0.45) : uniform(-0.45, 0.45));
                set_loop(corner_i0(corner), gain, 0.5, offset, 60e3);
                rbias = rbias_for(target);
                -> loop_changed;
                check(codes_below(1'b0) == value && codes_on(1'b0) == 0,
                      $sformatf("model places target %f at code %0d", target, codes_below(1'b0)));
                search($sformatf("sweep %0d target %.3f", pass, target), -1, -1, 0);
                check_target(target);
            end

        // Beyond both ends of the range
        for (int index = 0; index < 3; index++) begin
            set_loop(corner_i0(index), 1.0, 0.5, 0.0, 60e3);
            rbias = rbias_for(0.01);
            search("below code 0", -1, -1, 0);
            check(code === 7'd0, $sformatf("code %0d below the range", code));
            rbias = rbias_for(140.0 + 60.0 * index);
            search("above code 127", -1, -1, 0);
            check(code === 7'd127, $sformatf("code %0d above the range", code));
        end

        // Pin exactly on the trip point at one code
        // The tie is placed in the range that the search chooses for it, half
        // gain below code 40 and at every other code from 40 to 79.
        tie_low  = 0;
        tie_high = 0;
        for (int value = 1; value < 128; value += 3) begin
            coarse = (value < RANGE_CODE) || (value < 2 * RANGE_CODE && value % 2 == 1);
            set_loop(corner_i0(value), 1.0, 0.5, 0.0, 60e3);
            rbias = rbias_on_trip(value, coarse);
            -> loop_changed;
            check(rbias > 0.0, $sformatf("no RBIAS puts code %0d on the trip point", value));
            ties_before = ties_met;
            search($sformatf("trip point at code %0d range %b", value, coarse), -1, -1, 0);
            check(ties_met > ties_before, "the search never met the trip point");
            if (range == coarse && code == value) tie_high++;
            if (range == coarse && code == value - 1) tie_low++;
        end
        check(tie_low > 0 && tie_high > 0,
              $sformatf("trip-point cases ended %0d times below and %0d times on the code", tie_low, tie_high));

        // Spread half step, copy ratio and offset
        spread_searches("spread", 48, 0.05, 130.0);

        // Range decision on both sides of code 40
        // With an exact half step the range changes at a full-gain target of
        // 39.5, where the pin at code 40 less the half-LSB meets the trip point.
        for (int index = 0; index < 3; index++)
            for (int step = -20; step <= 20; step++) begin
                if (step == 0) continue;
                set_loop(corner_i0(index), 1.0, 0.5, 0.0, 60e3);
                target = 39.5 + 0.1 * step - ((step > 0) ? 0.09 : -0.09);
                rbias  = rbias_for(target);
                -> loop_changed;
                search($sformatf("range boundary target %.3f", target), -1, -1, 0);
                check(range === (target < 39.5), $sformatf("range %b at target %.3f", range, target));
                check_target(target);
            end

        spread_searches("range boundary spread", 24, 38.5, 40.5);

        // Range decision with the pin exactly on the trip point at code 40
        for (int index = 0; index < 16; index++) begin
            set_loop(corner_i0(index), 1.0, 0.5, 0.0, 60e3);
            rbias = rbias_on_trip(RANGE_CODE, 1'b0);
            -> loop_changed;
            check(rbias > 0.0, "no RBIAS puts code 40 on the trip point");
            target      = ideal_code();
            ties_before = ties_met;
            search($sformatf("range undecided %0d", index), -1, -1, 0);
            check(ties_met > ties_before, "the range decision never met the trip point");
            check_target(target);
            tie_ranges[range]++;
        end
        check(tie_ranges[0] > 0 && tie_ranges[1] > 0,
              $sformatf("undecided range cases chose full gain %0d times and half gain %0d times",
                        tie_ranges[0], tie_ranges[1]));

        // Sleep after ready and wake, either range
        for (int index = 0; index < 6; index++) begin
            coarse = index % 2;
            set_loop(corner_i0(index), 1.0, 0.5, 0.0, 60e3);
            rbias = rbias_for(coarse ? uniform(20.5, 39.0) : uniform(40.0, 126.5));
            -> loop_changed;
            search($sformatf("long sleep range %b", coarse), -1, -1, 0);
            check(range === coarse && code >= RANGE_CODE,
                  $sformatf("range %b code %0d before sleep, expected range %b", range, code, coarse));
            hold_through_sleep(20 + 10 * index);
        end

        // Sleep requested in every state, held to ready or dropped before it
        for (int request = 0; request <= EDGE_WAKE - 1; request++)
            for (int phase = 100; phase < PERIOD; phase += 600) begin
                set_loop(corner_i0(request), 1.0, 0.5, 0.0, 60e3);
                rbias = rbias_for(uniform(0.5, 126.5));
                -> loop_changed;
                if (request == 0) sleep = 1'b1;
                search($sformatf("sleep from edge %0d phase %0d", request, phase),
                       request, EDGE_WAKE, phase);
                if (request >= EDGE_SETTLE && request < EDGE_READY) begin
                    rbias = rbias_for(uniform(0.5, 126.5));
                    -> loop_changed;
                    search($sformatf("sleep pulse at edge %0d phase %0d", request, phase),
                           request, request + 1, phase);
                end
            end

        // Reset asserted in every state, clk high and low, asleep and awake
        for (int request = 0; request <= EDGE_LAST - 2; request++)
            for (int phase = 200; phase < PERIOD; phase += 500)
                for (int asleep = 0; asleep < 2; asleep++) begin
                    case_name = $sformatf("reset at edge %0d phase %0d sleep %0d", request, phase, asleep);
                    set_loop(corner_i0(request), 1.0, 0.5, 0.0, 60e3);
                    reset_during(request, phase, asleep, uniform(0.5, 126.5), uniform(0.5, 126.5));
                end

        // Sleep and reset around the range cycles, either range
        for (int request = EDGE_RANGE - 1; request <= EDGE_SEARCH; request++)
            for (int side = 0; side < 2; side++)
                for (int phase = 100; phase < PERIOD; phase += 600) begin
                    set_loop(corner_i0(request + side), 1.0, 0.5, 0.0, 60e3);
                    rbias = rbias_for(side_target(side));
                    -> loop_changed;
                    search($sformatf("sleep from edge %0d phase %0d range %0d", request, phase, side),
                           request, EDGE_WAKE, phase);
                    check(range === side, $sformatf("range %b after sleep, expected %0d", range, side));
                    rbias = rbias_for(side_target(side));
                    -> loop_changed;
                    search($sformatf("sleep pulse at edge %0d phase %0d range %0d", request, phase, side),
                           request, request + 1, phase);
                    check(range === side, $sformatf("range %b after a sleep pulse, expected %0d", range, side));
                    for (int asleep = 0; asleep < 2; asleep++) begin
                        case_name = $sformatf("reset at edge %0d phase %0d sleep %0d range %0d",
                                              request, phase + 100, asleep, side);
                        reset_during(request, phase + 100, asleep, side_target(side), side_target(!side));
                        check(range === !side, $sformatf("range %b after reset and search, expected %0d",
                                                         range, !side));
                    end
                end

        // Coverage
        for (int index = 0; index < 7; index++)
            check(decided[index][0] && decided[index][1],
                  $sformatf("bit %0d was not decided both ways", index));
        check(ranged[0] && ranged[1], "the range was not decided both ways");
        check(searches >= 128, $sformatf("only %0d searches completed", searches));

        finish_bench;
    end

endmodule
