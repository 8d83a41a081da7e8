// Search logic trace
`timescale 1ns / 1ps

// Releases RST_N half a clock period before a rising edge, then prints the logic's outputs after
// each edge (at the falling edge) with trim_plant as its comparator. +null, +acq and +sense give
// the plant's null and offsets in hundredths of an LSB. A test case for model/search_model.py's
// copy of the sequence (tests/test_search_model.py).
module sar_trim_trace_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    always #2.5 clk = ~clk;

    integer null_hundredths = 0;
    integer offset_acq_hundredths = 0;
    integer offset_sense_hundredths = 0;
    logic cmp;
    logic [5:0] code;
    logic half, quarter, acq, strobe, done;

    sar_trim dut (.clk, .rst_n, .cmp, .code, .half, .quarter, .acq, .strobe, .done);
    trim_plant plant (.rst_n, .code, .half, .quarter, .acq, .strobe, .null_hundredths,
                      .offset_acq_hundredths, .offset_sense_hundredths, .cmp);

    integer edge_count = 0;

    initial begin
        void'($value$plusargs("null=%d", null_hundredths));
        void'($value$plusargs("acq=%d", offset_acq_hundredths));
        void'($value$plusargs("sense=%d", offset_sense_hundredths));
        // Edges at 2.5 + 5k ns: release at 11 ns, between a falling edge and the rising one at 12.5 ns
        #11 rst_n = 1'b1;
        repeat (60) begin
            @(negedge clk);
            edge_count = edge_count + 1;
            $display("edge %0d code %0d half %0d quarter %0d acq %0d strobe %0d done %0d",
                     edge_count, code, half, quarter, acq, strobe, done);
        end
        $finish;
    end

endmodule
