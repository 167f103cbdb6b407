// =============================================================================
// trim_engine.sv    Successive-approximation period trim engine
// =============================================================================

`timescale 1ns / 1ps

module trim_engine (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       tick,
    output logic [2:0] rng,
    output logic [6:0] fc,
    output logic       done,
    output logic       fail
);

    // -------------------------------------------------------------------------
    // Thresholds
    // -------------------------------------------------------------------------

    localparam logic [7:0] RANGE_MIN_COUNT   = 8'd110;
    localparam logic [7:0] FINE_MAX_COUNT    = 8'd100;
    localparam logic [7:0] CLOSING_MIN_COUNT = 8'd96;
    localparam logic [7:0] CLOSING_MAX_COUNT = 8'd104;
    localparam logic [7:0] COUNT_FULL        = 8'd255;

    // Reset and start hold the first trial's code, so the ring never runs
    // at the corner codes (rng 0, fc 0) before the search reaches them.
    localparam logic [9:0] FIRST_CODE        = {3'b100, 7'h7f};
    localparam logic [9:0] FIRST_PROBE       = 10'b10_0000_0000;

    typedef enum logic [2:0] {
        IDLE, ARM, SETTLE, COUNT, CLOSE_SETTLE, CLOSE_COUNT, FINISHED
    } state_t;

    // -------------------------------------------------------------------------
    // Tick capture
    // -------------------------------------------------------------------------
    // The tick is high for one stage time only, which at the strong ranges is
    // shorter than a reference cycle. Its rising edge therefore sets a flop
    // clocked by the tick itself. The reference domain reads that flop through
    // the synchroniser and clears it once seen. The flop needs no reset, as
    // the first tick sets it from any state.

    logic tick_seen;
    logic tick_clear;

    always_ff @(posedge tick or posedge tick_clear) begin
        if (tick_clear)
            tick_seen <= 1'b0;
        else
            tick_seen <= 1'b1;
    end

    // -------------------------------------------------------------------------
    // Input synchronisers
    // -------------------------------------------------------------------------

    logic [2:0] tick_sync;
    logic [2:0] start_sync;
    logic       tick_rise;
    logic       start_rise;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            tick_sync  <= '0;
            start_sync <= '0;
            tick_clear <= 1'b0;
        end else begin
            tick_sync  <= {tick_sync[1:0], tick_seen};
            start_sync <= {start_sync[1:0], start};
            tick_clear <= tick_sync[1];
        end
    end

    assign tick_rise  = tick_sync[1] & ~tick_sync[2];
    assign start_rise = start_sync[1] & ~start_sync[2];

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    // code holds {rng, fc}. probe is one-hot on the bit under trial and walks
    // from rng[2] down to fc[0], so its position also tells range from fine.

    state_t     state;
    logic [9:0] code;
    logic [9:0] probe;
    logic [7:0] count;
    logic [7:0] count_next;
    logic       timeout;
    logic       range_trial;
    logic [7:0] measured;
    logic       keep;
    logic [9:0] judged;
    logic       closing_good;
    logic       stalled;

    assign count_next  = (count == COUNT_FULL) ? COUNT_FULL : count + 8'd1;
    assign timeout     = (count_next == COUNT_FULL) && !tick_rise;
    assign range_trial = |probe[9:7];

    // A phase that times out is judged as a full count, so a ring that stops
    // ticking reads as too slow rather than hanging the search.
    always_comb begin
        if ((state == COUNT || state == CLOSE_COUNT) && tick_rise)
            measured = count_next;
        else
            measured = COUNT_FULL;
        if (range_trial)
            keep = (measured >= RANGE_MIN_COUNT);
        else
            keep = (measured <= FINE_MAX_COUNT);
        judged       = keep ? code : (code & ~probe);
        closing_good = (measured >= CLOSING_MIN_COUNT) && (measured <= CLOSING_MAX_COUNT);
    end

    // A saturated count is normal in the range step, where the first trial
    // of a part that lands at rng 5 or above runs 20 to 60 ms. The longest
    // fine trial, fc 64 at the chosen range, is about 17 ms, so a fine phase
    // that times out marks the ring as stalled until the next start. The
    // closing count, held in count once done, also catches a stall that
    // recovered in the range step and left the wrong range.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            code    <= FIRST_CODE;
            probe   <= '0;
            count   <= '0;
            stalled <= 1'b0;
            done    <= 1'b0;
            fail    <= 1'b0;
        end else begin
            case (state)
                IDLE, FINISHED: begin
                    if (start_rise) begin
                        state   <= ARM;
                        code    <= FIRST_CODE;
                        count   <= '0;
                        stalled <= 1'b0;
                        done    <= 1'b0;
                        fail    <= 1'b0;
                    end
                end

                ARM: begin
                    count <= count_next;
                    if (tick_rise || timeout) begin
                        state <= SETTLE;
                        code  <= FIRST_CODE;
                        probe <= FIRST_PROBE;
                        count <= '0;
                    end
                end

                SETTLE, COUNT: begin
                    count <= count_next;
                    if (state == SETTLE && tick_rise) begin
                        state <= COUNT;
                        count <= '0;
                    end else if (tick_rise || timeout) begin
                        count <= '0;
                        probe <= probe >> 1;
                        if (timeout && !range_trial)
                            stalled <= 1'b1;
                        if (probe[0]) begin
                            state <= CLOSE_SETTLE;
                            code  <= judged;
                        end else begin
                            state <= SETTLE;
                            // fine search starts from fc = 0 once the range is fixed
                            if (probe[7])
                                code <= {judged[9:7], 7'b100_0000};
                            else
                                code <= judged | (probe >> 1);
                        end
                    end
                end

                // closing period at the chosen codes
                CLOSE_SETTLE, CLOSE_COUNT: begin
                    count <= count_next;
                    if (state == CLOSE_SETTLE && tick_rise) begin
                        state <= CLOSE_COUNT;
                        count <= '0;
                    end else if (tick_rise || timeout) begin
                        state <= FINISHED;
                        count <= measured;
                        done  <= 1'b1;
                        fail  <= stalled || !closing_good;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign rng = code[9:7];
    assign fc  = code[6:0];

endmodule
