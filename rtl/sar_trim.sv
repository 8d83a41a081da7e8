// Trim search logic
`timescale 1ns / 1ps

module sar_trim #(
    // Counts of the 200 MHz clock, set from the comparator's input at each strobe
    parameter int LOCK_CYCLES   = 2,  // acquisition lock before the first trial
    parameter int COARSE_SETTLE = 4,  // coarse trial settle, then one strobe cycle
    parameter int RELOCK_CYCLES = 2,  // sense-mode relock after acquisition
    parameter int FINE_SETTLE   = 5,  // fine trial settle, then one strobe cycle
    parameter int HALF_SETTLE   = 2   // quarter cell to its after-search state
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       half,
    output logic       quarter,
    output logic       acq,
    output logic       strobe,
    output logic       done
);

    // Offset cells, in LSB: half 0.5, quarter 0.25; the detector's dummy bank holds
    // 32 + 0.5 + 0.25 = 32.75. The search runs with quarter off and finds the largest
    // code + 0.5 half below the null (seven trials, the half cell last), then turns the
    // quarter cell on: truncation at half-LSB steps becomes rounding, error +-0.25 LSB.
    // Matched tanks, zero baseline: the null is 32.75, trial 32.5 is kept and 33 cleared,
    // each 0.25 LSB from it, and the search ends at 32.75, zero error. Reset holds the
    // same 32.75, so the free-running prefix sees the matched pair (R13).

    // Wait counter width
    localparam int MAX_A    = (LOCK_CYCLES > RELOCK_CYCLES) ? LOCK_CYCLES : RELOCK_CYCLES;
    localparam int MAX_B    = (COARSE_SETTLE > FINE_SETTLE) ? COARSE_SETTLE : FINE_SETTLE;
    localparam int MAX_C    = (MAX_A > MAX_B) ? MAX_A : MAX_B;
    localparam int MAX_WAIT = (MAX_C > HALF_SETTLE) ? MAX_C : HALF_SETTLE;
    localparam int WAIT_BITS = (MAX_WAIT > 1) ? $clog2(MAX_WAIT) : 1;

    // Every wait at least one cycle
    if (LOCK_CYCLES < 1 || COARSE_SETTLE < 1 || RELOCK_CYCLES < 1 || FINE_SETTLE < 1
        || HALF_SETTLE < 1)
        $error("sar_trim: every wait must be at least one cycle");

    typedef enum logic [2:0] {
        IDLE,    // reset released, waiting for the synchroniser
        LOCK,    // acquisition mode, first trial (code 32) applied
        SETTLE,  // trial code applied, tanks and filter settling
        STROBE,  // comparator evaluating
        RELOCK,  // sense mode, first fine trial applied
        FINISH,  // quarter cell to its after-search state
        HOLD     // code held until reset
    } state_t;

    state_t               state;
    logic [WAIT_BITS-1:0] wait_count;
    logic [2:0]           bit_index;   // bit under trial: 5..2 coarse, 2..0 fine offset
    logic                 fine;
    logic                 half_trial;  // seventh trial: the half cell
    logic [1:0]           release_sync;

    // Reset release synchroniser
    // RST_N comes from a pad, asynchronous to CLK: assertion acts at once, release after two edges.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    // Trial arithmetic
    // The bits below the one under trial are 0 in the coarse search and in the fine offset,
    // so clearing the trial bit is a subtraction and the next trial bit an addition.
    // Both outcomes are formed from registered state alone, and cmp, which comes late from
    // the comparator's latch, only selects between them.
    logic [5:0] step;
    logic [5:0] next_if_set;
    logic [5:0] next_if_clear;

    assign step = 6'd1 << bit_index;

    // Code after a trial, given the code it keeps
    function automatic logic [5:0] after_trial(logic [5:0] kept, logic fine_search, logic [2:0] index,
                                               logic [5:0] step_size);
        logic [5:0] window_start;
        // Fine window start, min(max(coarse - 2, 0), 56); after bit 2 the low bits are 0
        if (kept < 6'd2)
            window_start = 6'd0;
        else if (kept > 6'd58)
            window_start = 6'd56;
        else
            window_start = kept - 6'd2;
        if (!fine_search && index == 3'd2)
            return window_start + 6'd4;        // first fine trial at offset 4
        else if (fine_search && index == 3'd0)
            return kept;                       // search done
        else
            return kept + (step_size >> 1);    // next trial bit
    endfunction

    assign next_if_set   = after_trial(code, fine, bit_index, step);
    assign next_if_clear = after_trial(code - step, fine, bit_index, step);

    // Search sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            wait_count <= '0;
            bit_index  <= 3'd5;
            fine       <= 1'b0;
            half_trial <= 1'b0;
            code       <= 6'd32;
            half       <= 1'b1;
            quarter    <= 1'b1;
            acq        <= 1'b0;
            strobe     <= 1'b0;
            done       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (release_sync[1]) begin
                        state      <= LOCK;
                        wait_count <= WAIT_BITS'(LOCK_CYCLES - 1);
                        acq        <= 1'b1;
                        half       <= 1'b0;
                        quarter    <= 1'b0;
                    end
                end

                LOCK: begin
                    if (wait_count == 0) begin
                        state      <= SETTLE;
                        wait_count <= WAIT_BITS'(COARSE_SETTLE - 1);
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                SETTLE: begin
                    if (wait_count == 0) begin
                        state  <= STROBE;
                        strobe <= 1'b1;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                // cmp is read at the edge that ends the strobe cycle: the comparator's
                // SR latch holds its decision from then on.
                STROBE: begin
                    strobe <= 1'b0;
                    if (half_trial) begin
                        // Half cell kept on cmp; quarter cell to its after-search state
                        half       <= cmp;
                        quarter    <= 1'b1;
                        state      <= FINISH;
                        wait_count <= WAIT_BITS'(HALF_SETTLE - 1);
                    end else begin
                        code       <= cmp ? next_if_set : next_if_clear;
                        if (!fine && bit_index == 3'd2) begin
                            // Coarse done: sense mode, first fine trial at offset 4
                            state      <= RELOCK;
                            wait_count <= WAIT_BITS'(RELOCK_CYCLES - 1);
                            acq        <= 1'b0;
                            fine       <= 1'b1;
                        end else if (fine && bit_index == 3'd0) begin
                            // Fine bits done: the half cell is the last trial
                            state      <= SETTLE;
                            wait_count <= WAIT_BITS'(FINE_SETTLE - 1);
                            half       <= 1'b1;
                            half_trial <= 1'b1;
                        end else begin
                            // Next trial bit
                            state      <= SETTLE;
                            wait_count <= fine ? WAIT_BITS'(FINE_SETTLE - 1)
                                               : WAIT_BITS'(COARSE_SETTLE - 1);
                            bit_index  <= bit_index - 3'd1;
                        end
                    end
                end

                RELOCK: begin
                    if (wait_count == 0) begin
                        state      <= SETTLE;
                        wait_count <= WAIT_BITS'(FINE_SETTLE - 1);
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                FINISH: begin
                    if (wait_count == 0) begin
                        state <= HOLD;
                        done  <= 1'b1;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                    end
                end

                HOLD: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
