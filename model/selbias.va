// =============================================================================
// selbias.va : reference, trim DAC and comparator threshold
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

// Logic level of one input, 0 to 1, smooth across half the supply
`define LEVEL(node) (0.5 * (1.0 + tanh((V(node, vss) - 0.5 * V(vdd, vss)) / vlogic)))

module selbias_loop(vdd, vss, code0, code1, code2, code3, code4, code5, code6,
                    halfen, range, pin, vref, cmp);

    inout  vdd, vss, pin, cmp;
    input  code0, code1, code2, code3, code4, code5, code6, halfen, range, vref;
    electrical vdd, vss, code0, code1, code2, code3, code4, code5, code6,
               halfen, range, pin, vref, cmp;

    // Parameters from the block runs
    parameter real i0     = 12e-6 from (0:inf);    // master current at code 64
    parameter real ratio  = 1.0   from (0:inf);    // calibration copy over master
    parameter real ihalf  = 94e-9 from [0:inf);    // half-LSB sink on the pin
    parameter real ratio2 = 0.5   from (0:inf);    // copy over master, RANGE high
    parameter real ihalf2 = 47e-9 from [0:inf);    // half-LSB sink, RANGE high
    parameter real offset = 0.0;                   // comparator trip point less VREF

    // Shape of the transitions
    parameter real vlogic = 20e-3 from (0:inf);    // width of a logic input's step
    parameter real vknee  = 0.15  from (0:inf);    // pin compliance below VDDA
    parameter real vround = 30e-3 from (0:inf);    // width of the compliance knee
    parameter real vsharp = 0.5e-3 from (0:inf);   // width of the threshold

    real code, master, gain, half, current, headroom, threshold;

    analog begin

        // DAC
        code = `LEVEL(code0) + 2 * `LEVEL(code1) + 4 * `LEVEL(code2)
             + 8 * `LEVEL(code3) + 16 * `LEVEL(code4) + 32 * `LEVEL(code5)
             + 64 * `LEVEL(code6);
        master = i0 * code / 64;

        // Calibration copy into the pin
        // The half-LSB sink takes its current from the copy while HALFEN is
        // high, so the search rounds to the nearest code. The current fades over the last vknee below VDDA, as the copy's
        // cascode leaves saturation, so a high code cannot push the pin above
        // the supply.
        gain     = ratio + (ratio2 - ratio) * `LEVEL(range);
        half     = ihalf + (ihalf2 - ihalf) * `LEVEL(range);
        current  = gain * master - half * `LEVEL(halfen);
        headroom = 0.5 * (1.0 + tanh((V(vdd, pin) - vknee) / vround));
        I(vdd, pin) <+ current * headroom;

        // Comparator threshold
        // CMP is high while the pin lies below the trip point. The decision is
        // continuous here and is held between CMPCLK edges outside the model.
        threshold = V(vref, vss) + offset;
        V(cmp, vss) <+ 0.5 * V(vdd, vss) * (1.0 + tanh((threshold - V(pin, vss)) / vsharp));

    end

endmodule
