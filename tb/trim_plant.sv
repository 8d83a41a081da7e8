// Trim plant model
`timescale 1ns / 1ps

// The reference tank's trim capacitance against a null, seen through the comparator.
// Capacitance in tenths of an LSB: code plus half a step with the half cell on.
// cmp = 1: the reference still needs more capacitance (the detector lags).
module trim_plant #(
    parameter real RESOLVE_NS = 2.0  // comparator decision after the strobe rises
) (
    input  logic       rst_n,
    input  logic [5:0] code,
    input  logic       half,
    input  logic       acq,
    input  logic       strobe,
    input  integer     null_tenths,
    input  integer     offset_acq_tenths,    // comparator offset, acquisition mode
    input  integer     offset_sense_tenths,  // comparator offset, sense mode
    output logic       cmp
);

    integer capacitance_tenths;
    integer offset_tenths;
    logic   decision;

    // Four-state arithmetic: an unknown code gives an unknown decision
    assign capacitance_tenths = 10 * $signed({1'b0, code}) + 5 * $signed({1'b0, half});
    assign offset_tenths      = acq ? offset_acq_tenths : offset_sense_tenths;

    // SR latch: cleared by RST_N, set by the StrongARM while the strobe is high
    initial cmp = 1'b0;

    always @(negedge rst_n)
        cmp <= 1'b0;

    always @(posedge strobe) begin
        decision = (capacitance_tenths < null_tenths + offset_tenths);
        #(RESOLVE_NS);
        if (rst_n === 1'b1)
            cmp <= decision;
    end

endmodule
