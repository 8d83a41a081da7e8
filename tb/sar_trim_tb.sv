// Trim search bench
`timescale 1ns / 1ps

// Sweeps the plant's null from -1 to 64.9 LSB in 0.05 LSB steps, with and without comparator
// offsets, and checks each search: result within 0.25 LSB of the null seen in sense mode
// (saturating at the ends), reset state, timing of every trial, cycles to done, and the
// outputs held after done until RST_N falls. Prints a line for each sweep and a summary line.
module sar_trim_tb;

    // Search timing, as in the RTL
    localparam int LOCK_CYCLES   = 2;
    localparam int COARSE_SETTLE = 4;
    localparam int RELOCK_CYCLES = 2;
    localparam int FINE_SETTLE   = 5;
    localparam int HALF_SETTLE   = 2;
    localparam int START_EDGES   = 3;   // two synchroniser edges, then acq on
    localparam int DONE_CYCLES   = START_EDGES + LOCK_CYCLES + 4 * (COARSE_SETTLE + 1)
                                 + RELOCK_CYCLES + 4 * (FINE_SETTLE + 1) + HALF_SETTLE;

    // Bench limits
    localparam int    TIMEOUT_CYCLES = 4 * DONE_CYCLES;
    localparam int    HOLD_CYCLES    = 24;
    localparam int    NULL_FIRST     = -100;  // hundredths of an LSB
    localparam int    NULL_LAST      = 6490;
    localparam int    NULL_STEP      = 5;
    localparam int    ERROR_MAX      = 25;    // rounding at half-LSB steps
    localparam int    TOP            = 6375;  // code 63, half and quarter cells on
    localparam int    CASES          = 9;
    localparam int    FAIL_PRINTS    = 30;
    localparam real   PERIOD_NS      = 5.0;

    // Clock and stimulus
    logic clk = 1'b0;
    logic rst_n;           // unknown until the first reset, as at power-up
    always #(PERIOD_NS / 2) clk = ~clk;

    integer null_hundredths = 0;
    integer offset_acq_hundredths = 0;
    integer offset_sense_hundredths = 0;

    // cmp scrambled after done, to show that the code no longer follows the comparator
    logic plant_cmp;
    logic scramble = 1'b0;
    logic scramble_value = 1'b0;
    logic cmp;
    assign cmp = scramble ? scramble_value : plant_cmp;

    logic [5:0] code;
    logic       half, quarter, acq, strobe, done;

    sar_trim #(
        .LOCK_CYCLES  (LOCK_CYCLES),
        .COARSE_SETTLE(COARSE_SETTLE),
        .RELOCK_CYCLES(RELOCK_CYCLES),
        .FINE_SETTLE  (FINE_SETTLE),
        .HALF_SETTLE  (HALF_SETTLE)
    ) dut (
        .clk, .rst_n, .cmp, .code, .half, .quarter, .acq, .strobe, .done
    );

    trim_plant plant (
        .rst_n, .code, .half, .quarter, .acq, .strobe,
        .null_hundredths, .offset_acq_hundredths, .offset_sense_hundredths,
        .cmp(plant_cmp)
    );

    // Fixed seed for release phases and scrambled comparator values
    integer seed = 20240611;

    function automatic integer draw(input integer span);
        draw = $unsigned($random(seed)) % span;
    endfunction

    // Check bookkeeping
    integer checks = 0;
    integer failures = 0;
    integer searches = 0;

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            if (failures <= FAIL_PRINTS)
                $display("FAIL at %0t, null %0d hundredths, offsets %0d/%0d hundredths: %s",
                         $time, null_hundredths, offset_acq_hundredths, offset_sense_hundredths, what);
        end
    endtask

    // Trial monitor, sampled at the falling edge
    // stable: falling edges since code, half, quarter or acq last moved
    integer     stable = 0;
    integer     strobes = 0;
    integer     acq_strobes = 0;
    integer     edges = 0;           // rising edges since the release of RST_N
    integer     done_edge = -1;
    logic       strobe_seen = 1'b0;
    logic [8:0] trial_last = 9'h000;

    always @(posedge clk)
        if (rst_n)
            edges <= edges + 1;

    always @(negedge clk) begin
        if (rst_n) begin
            if ({code, half, quarter, acq} !== trial_last)
                stable = 0;
            else
                stable = stable + 1;
            trial_last = {code, half, quarter, acq};

            if (strobe === 1'b1) begin
                check(!strobe_seen, "strobe high longer than one cycle");
                check(quarter === 1'b0, "quarter cell out of its search state at a strobe");
                if (strobes < 7)
                    check(half === 1'b0, "half cell on before its own trial");
                else
                    check(half === 1'b1 && acq === 1'b0, "half cell not under trial at the last strobe");
                check(!done, "strobe after done");
                if (acq === 1'b1)
                    check(stable >= COARSE_SETTLE, "coarse trial strobed before it settled");
                else
                    check(stable >= FINE_SETTLE, "fine trial strobed before it settled");
                strobes = strobes + 1;
                if (acq === 1'b1)
                    acq_strobes = acq_strobes + 1;
            end
            strobe_seen = (strobe === 1'b1);

            if (done === 1'b1 && done_edge < 0)
                done_edge = edges;
        end
    end

    // Reset state
    task automatic check_reset_state(input string when);
        check(code === 6'd32, {"code not 32 ", when});
        check(half === 1'b1, {"half cell not in its after-search state ", when});
        check(quarter === 1'b1, {"quarter cell not in its after-search state ", when});
        check(acq === 1'b0, {"acq on ", when});
        check(strobe === 1'b0, {"strobe high ", when});
        check(done === 1'b0, {"done high ", when});
    endtask

    // Assert RST_N between clock edges and check the state at once and over a few cycles
    task automatic enter_reset(input integer cycles);
        @(posedge clk);
        #(1.0 + draw(7001) / 1000.0);
        rst_n = 1'b0;
        scramble = 1'b0;
        #0.1;
        check_reset_state("at once after RST_N falls");
        repeat (cycles) @(negedge clk);
        check_reset_state("with RST_N held low");
    endtask

    // Release RST_N between clock edges
    task automatic release_reset;
        @(posedge clk);
        #(1.0 + draw(7001) / 1000.0);
        stable = 0;
        strobes = 0;
        acq_strobes = 0;
        strobe_seen = 1'b0;
        done_edge = -1;
        edges = 0;
        trial_last = {code, half, quarter, acq};
        rst_n = 1'b1;
    endtask

    // One whole search and its checks
    task automatic run_search(input integer null_value, input integer offset_acq,
                              input integer offset_sense);
        integer     effective;
        integer     capacitance;
        integer     error;
        integer     cycle;
        integer     expected;
        logic [10:0] final_outputs;

        null_hundredths = null_value;
        offset_acq_hundredths = offset_acq;
        offset_sense_hundredths = offset_sense;
        enter_reset(2);
        release_reset();
        searches = searches + 1;

        // Search state from the first edges on
        @(negedge clk);
        for (cycle = 0; cycle < TIMEOUT_CYCLES && done !== 1'b1; cycle = cycle + 1) begin
            if (edges >= START_EDGES)
                check(acq === 1'b1 || strobes >= 4, "acq off before the coarse search ended");
            @(negedge clk);
        end
        check(done === 1'b1, "no done within the time-out");
        check(done_edge == DONE_CYCLES, $sformatf("%0d cycles to done, planned %0d", done_edge, DONE_CYCLES));
        check(strobes == 8, "not eight comparisons");
        check(acq_strobes == 4, "not four comparisons in acquisition mode");
        check(acq === 1'b0, "acq on after done");
        check(quarter === 1'b1, "quarter cell not in its after-search state after done");

        // Result against the null seen in sense mode, saturating at the ends
        effective = null_value + offset_sense;
        capacitance = 100 * code + 50 * half + 25 * quarter;
        error = capacitance - effective;
        if (effective <= 0)
            check(code === 6'd0 && half === 1'b0, "null below the range and not at the bottom");
        else if (effective > TOP + ERROR_MAX)
            check(code === 6'd63 && half === 1'b1, "null above the range and not at the top");
        else
            check(error >= -ERROR_MAX && error <= ERROR_MAX,
                  $sformatf("final capacitance %0d hundredths from the null", error));

        // Without offsets the result is exact: truncation at half-LSB steps to h halves
        // with the null in (h/2, h/2 + 1/2], then the quarter cell on
        if (offset_acq == 0 && offset_sense == 0) begin
            expected = (null_value <= 0) ? 0 : (null_value - 1) / 50;
            if (expected > 127)
                expected = 127;
            check({code, half} === expected[6:0],
                  $sformatf("code %0d half %0d, expected %0d half %0d", code, half, expected / 2,
                            expected % 2));
        end

        // Outputs held after done whatever the comparator does
        final_outputs = {code, half, quarter, acq, strobe, done};
        scramble = 1'b1;
        for (cycle = 0; cycle < HOLD_CYCLES; cycle = cycle + 1) begin
            scramble_value = draw(2);
            @(negedge clk);
            check({code, half, quarter, acq, strobe, done} === final_outputs, "outputs moved after done");
        end
    endtask

    // Reset in the middle of a search
    task automatic interrupt_search(input integer cycles);
        release_reset();
        repeat (cycles) @(negedge clk);
        #1.3;
        rst_n = 1'b0;
        #0.1;
        check_reset_state("at once after RST_N falls during a search");
        repeat (2) @(negedge clk);
        check_reset_state("with RST_N held low after an interrupted search");
    endtask

    // Sweep cases: acquisition offset, sense offset (hundredths of an LSB)
    integer case_index;
    integer null_value;
    integer null_index;
    integer case_offset_acq [CASES] = '{0, 30, -30, 200, -200, 30, -30, 200, -200};
    integer case_offset_sense [CASES] = '{0, 0, 0, 0, 0, 30, -30, 30, -30};
    integer case_failures;
    integer interrupts = 0;

    initial begin
        $timeformat(-9, 1, " ns", 1);
        rst_n = 1'b0;
        #0.1;
        check_reset_state("at the start");

        for (case_index = 0; case_index < CASES; case_index = case_index + 1) begin
            case_failures = failures;
            for (null_value = NULL_FIRST; null_value <= NULL_LAST; null_value = null_value + NULL_STEP) begin
                // An interrupted search every 37 nulls; the next search must still be whole
                null_index = (null_value - NULL_FIRST) / NULL_STEP;
                if (null_index % 37 == 5) begin
                    interrupt_search(1 + (null_index % DONE_CYCLES + DONE_CYCLES) % DONE_CYCLES);
                    interrupts = interrupts + 1;
                end
                run_search(null_value, case_offset_acq[case_index], case_offset_sense[case_index]);
            end
            $display("sweep with offsets %0d/%0d hundredths of an LSB (acquisition/sense): %0d failed checks",
                     case_offset_acq[case_index], case_offset_sense[case_index],
                     failures - case_failures);
        end

        $display("search bench complete: %0d searches, %0d interrupted, %0d checks, %0d failed",
                 searches, interrupts, checks, failures);
        $finish;
    end

endmodule
