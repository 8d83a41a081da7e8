// Trim search reset test
`timescale 1ns / 1ps

// From power-up with every input unknown: RST_N asserted with the clock stopped, the clock
// started in reset, two searches with cmp unknown until each first strobe, and a reset in
// the middle of a search. Counts the output bits ever unknown (x or z) once RST_N has
// fallen; ends without its summary line if a search does not finish.
module sar_trim_reset_tb;

    localparam real PERIOD_NS      = 5.0;
    localparam int  TIMEOUT_CYCLES = 200;
    localparam int  HOLD_CYCLES    = 10;
    localparam int  NULL_HUNDREDTHS = 2340;

    logic clk;
    logic rst_n;
    logic clock_on = 1'b0;
    logic cmp_known = 1'b0;
    logic plant_cmp;
    logic cmp;

    logic [5:0] code;
    logic       half, quarter, acq, strobe, done;

    // Clock held at 0 until started
    initial clk = 1'b0;
    always #(PERIOD_NS / 2) if (clock_on) clk = ~clk;

    // Unknown comparator until the first strobe of a search
    assign cmp = cmp_known ? plant_cmp : 1'bx;
    always @(posedge strobe) cmp_known = 1'b1;

    sar_trim dut (
        .clk, .rst_n, .cmp, .code, .half, .quarter, .acq, .strobe, .done
    );

    trim_plant plant (
        .rst_n, .code, .half, .quarter, .acq, .strobe,
        .null_hundredths(NULL_HUNDREDTHS), .offset_acq_hundredths(0), .offset_sense_hundredths(0),
        .cmp(plant_cmp)
    );

    // Output bits ever unknown, sampled every 0.5 ns from the first reset on
    logic [10:0] unknown_bits = '0;
    logic       watching = 1'b0;
    integer     samples = 0;

    logic [10:0] outputs;
    assign outputs = {code, half, quarter, acq, strobe, done};

    always #0.5 begin
        if (watching) begin
            for (int bit_number = 0; bit_number < 11; bit_number++)
                if ($isunknown(outputs[bit_number]))
                    unknown_bits[bit_number] = 1'b1;
            samples = samples + 1;
        end
    end

    // One search to done, then held
    task automatic search(output bit finished);
        integer cycle;
        cmp_known = 1'b0;
        @(posedge clk);
        #3.7 rst_n = 1'b1;
        for (cycle = 0; cycle < TIMEOUT_CYCLES && done !== 1'b1; cycle++)
            @(negedge clk);
        finished = (done === 1'b1);
        repeat (HOLD_CYCLES) @(negedge clk);
    endtask

    bit first_done, second_done;
    integer unknown_count;

    initial begin
        rst_n = 1'bx;
        #3 rst_n = 1'b0;
        #0.1 watching = 1'b1;

        // Reset with the clock stopped, then running
        #20 clock_on = 1'b1;
        repeat (4) @(negedge clk);

        search(first_done);

        // Reset in the middle of a search, then a whole search
        @(posedge clk) #2.1 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        cmp_known = 1'b0;
        @(posedge clk) #6.2 rst_n = 1'b1;
        repeat (17) @(negedge clk);
        #4.4 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        search(second_done);

        if (!(first_done && second_done)) begin
            $display("reset test void: a search did not reach done");
            $finish;
        end
        unknown_count = 0;
        for (int bit_number = 0; bit_number < 11; bit_number++)
            unknown_count += unknown_bits[bit_number];
        $display("reset test complete: %0d samples, %0d output bits ever unknown (mask %b)",
                 samples, unknown_count, unknown_bits);
        $finish;
    end

endmodule
