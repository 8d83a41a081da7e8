// Trim plant model
`timescale 1ns / 1ps

// The reference tank's trim capacitance against a null, seen through the comparator.
// Capacitance in hundredths of an LSB, so the quarter cell is exact: code, plus half a step
// with the half cell on and a quarter with the quarter cell on.
// cmp = 1: the reference still needs more capacitance (the detector lags).
module trim_plant #(
    parameter real RESOLVE_NS = 2.0  // comparator decision after the strobe rises
) (
    input  logic       rst_n,
    input  logic [5:0] code,
    input  logic       half,
    input  logic       quarter,
    input  logic       acq,
    input  logic       strobe,
    input  integer     null_hundredths,
    input  integer     offset_acq_hundredths,    // comparator offset, acquisition mode
    input  integer     offset_sense_hundredths,  // comparator offset, sense mode
    output logic       cmp
);

    integer capacitance_hundredths;
    integer offset_hundredths;
    logic   decision;

    // Four-state arithmetic: an unknown code gives an unknown decision
    assign capacitance_hundredths = 100 * $signed({1'b0, code}) + 50 * $signed({1'b0, half})
                                  + 25 * $signed({1'b0, quarter});
    assign offset_hundredths      = acq ? offset_acq_hundredths : offset_sense_hundredths;

    // SR latch: cleared by RST_N, set by the StrongARM while the strobe is high
    initial cmp = 1'b0;

    always @(negedge rst_n)
        cmp <= 1'b0;

    always @(posedge strobe) begin
        decision = (capacitance_hundredths < null_hundredths + offset_hundredths);
        #(RESOLVE_NS);
        if (rst_n === 1'b1)
            cmp <= decision;
    end

endmodule
