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
    // Thresholds and limits
    // -------------------------------------------------------------------------

    localparam logic [15:0] RANGE_MIN_COUNT   = 16'd110;
    localparam logic [15:0] FINE_MAX_COUNT    = 16'd100;
    localparam logic [15:0] CLOSING_MIN_COUNT = 16'd96;
    localparam logic [15:0] CLOSING_MAX_COUNT = 16'd104;

    // The count of a trial is cleared at the edge that acts on the
    // synchronised tick, the third reference edge after the raw tick (the
    // synchroniser's two stages, then the edge detector). The tick register
    // reads the flag at the next raw tick, when the count is therefore three
    // short of the reference edges in the period, so both flag thresholds
    // are lowered by three.
    localparam int          SYNC_LATENCY      = 3;
    localparam logic [15:0] RANGE_FLAG_COUNT  = RANGE_MIN_COUNT - SYNC_LATENCY;
    localparam logic [15:0] FINE_FLAG_COUNT   = FINE_MAX_COUNT - SYNC_LATENCY;

    // A fine trial lasts at most about 55 ms and the closing period about
    // 10 ms, so 100 ms without a tick is a stall. The rng 4 trial of a part
    // that lands at rng 7 can last about 2.2 s, so a range trial and the wait
    // for the first tick run to the full 16-bit count (6.55 s).
    localparam logic [15:0] FINE_LIMIT        = 16'd1000;
    localparam logic [15:0] RANGE_LIMIT       = 16'hffff;

    // Reset and start load the first trial's code, so the ring never runs
    // at the corner codes (rng 0, fc 0) before the search reaches them.
    localparam logic [9:0]  FIRST_CODE        = {3'b100, 7'h7f};
    localparam logic [9:0]  FIRST_PROBE       = 10'b10_0000_0000;

    typedef enum logic [1:0] {IDLE, WAIT, TRIAL, CLOSING} state_t;

    // -------------------------------------------------------------------------
    // Tick capture
    // -------------------------------------------------------------------------
    // The tick is high for one stage time only, which at the strong ranges is
    // shorter than a reference cycle. Its rising edge therefore sets a flop
    // clocked by the tick itself. The reference domain reads that flop through
    // the synchroniser and clears it once seen. Reset holds the clear, so a
    // capture left over from power-up cannot start a count without a tick.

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
            tick_clear <= 1'b1;
        end else begin
            tick_sync  <= {tick_sync[1:0], tick_seen};
            start_sync <= {start_sync[1:0], start};
            tick_clear <= tick_sync[1];
        end
    end

    assign tick_rise  = tick_sync[1] & ~tick_sync[2];
    assign start_rise = start_sync[1] & ~start_sync[2];

    // -------------------------------------------------------------------------
    // Code register in the tick domain
    // -------------------------------------------------------------------------
    // Each trial's code is loaded at the raw tick edge, so the period that
    // this tick starts runs wholly on it. Its D input comes from the
    // reference domain (flow/trim_engine.sdc constrains the crossing).

    logic [9:0] loaded;
    logic [9:0] next_code;

    always_ff @(posedge tick or negedge rst_n) begin
        if (!rst_n)
            loaded <= FIRST_CODE;
        else
            loaded <= next_code;
    end

    assign rng = loaded[9:7];
    assign fc  = loaded[6:0];

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    // code is {rng, fc} as read back from the tick register after each
    // synchronised tick. probe is one-hot on the bit under trial and walks
    // from rng[2] down to fc[0], so its position also tells range from fine.
    // flag holds the decision on that bit so far: a range bit is kept once
    // the trial runs long, a fine bit while it is still short.

    state_t      state;
    logic [9:0]  code;
    logic [9:0]  probe;
    logic [15:0] count;
    logic        flag;

    logic [15:0] count_next;
    logic        range_trial;
    logic        flag_next;
    logic [15:0] limit;
    logic        stall;
    logic        closing_good;
    logic [9:0]  dropped;
    logic        first_loaded;

    assign count_next   = (count == 16'hffff) ? count : count + 16'd1;
    assign range_trial  = |probe[9:7];
    assign flag_next    = range_trial ? (count_next >= RANGE_FLAG_COUNT) : (count_next <= FINE_FLAG_COUNT);
    assign limit        = (state == CLOSING || (state == TRIAL && !range_trial)) ? FINE_LIMIT : RANGE_LIMIT;
    assign stall        = (count_next >= limit) && !tick_rise;
    assign closing_good = (count_next >= CLOSING_MIN_COUNT) && (count_next <= CLOSING_MAX_COUNT);
    assign first_loaded = tick_rise && (loaded == FIRST_CODE);

    // next trial's code with the bit under trial dropped; the fine search
    // starts from fc 64 once the range is fixed
    assign dropped = probe[7] ? {code[9:8], 1'b0, 7'b100_0000} : ((code & ~probe) | (probe >> 1));

    // The two codes offered in a trial differ only in the bit under trial,
    // so a flag that changes at the tick edge still loads a legal code, and
    // the code read back after the tick says which one it was.
    always_comb begin
        case (state)
            WAIT:    next_code = FIRST_CODE;
            TRIAL:   next_code = dropped | (probe & {10{flag}});
            default: next_code = code;
        endcase
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            code  <= FIRST_CODE;
            probe <= '0;
            count <= '0;
            flag  <= 1'b0;
            done  <= 1'b0;
            fail  <= 1'b0;
        end else begin
            if (tick_rise)
                code <= loaded;

            // a tick seen at the same edge as start may already have
            // loaded the first trial's code
            if (start_rise) begin
                state <= WAIT;
                probe <= '0;
                count <= '0;
                flag  <= 1'b0;
                done  <= 1'b0;
                fail  <= 1'b0;
                if (first_loaded) begin
                    state <= TRIAL;
                    probe <= FIRST_PROBE;
                end
            end else begin
                case (state)
                    // A tick that came before start was seen loaded the old
                    // code, or a mix of it and the first trial's code, so
                    // the first trial waits for a tick that loaded its own.
                    WAIT: begin
                        count <= count_next;
                        if (tick_rise) begin
                            count <= '0;
                            if (first_loaded) begin
                                state <= TRIAL;
                                probe <= FIRST_PROBE;
                            end
                        end else if (stall) begin
                            state <= IDLE;
                            done  <= 1'b1;
                            fail  <= 1'b1;
                        end
                    end

                    TRIAL: begin
                        count <= count_next;
                        flag  <= flag_next;
                        if (tick_rise) begin
                            count <= '0;
                            probe <= probe >> 1;
                            flag  <= ~|probe[9:8];
                            if (probe[0])
                                state <= CLOSING;
                        end else if (stall) begin
                            state <= IDLE;
                            done  <= 1'b1;
                            fail  <= 1'b1;
                        end
                    end

                    // closing period at the chosen codes
                    CLOSING: begin
                        count <= count_next;
                        if (tick_rise || stall) begin
                            state <= IDLE;
                            done  <= 1'b1;
                            fail  <= stall || !closing_good;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
