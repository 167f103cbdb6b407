// =============================================================================
// engine_tick.sv    Trim engine against a behavioural ring
// =============================================================================

`timescale 1ns / 1ps

module engine_tick;

    // -------------------------------------------------------------------------
    // Ring
    // -------------------------------------------------------------------------
    // PERIOD_US is the fixed period, or with FOLLOW_CODES the period at rng 0
    // and fc 127. The first tick at 60 us keeps a fixed ring's ticks off the
    // reference edges. Ticks are numbered from 1, held ones included, and
    // STOP_TICK up to RESUME_TICK are held; 0 leaves either end open. After
    // tick RESTART_TICK of the first run start is lowered and raised again,
    // and after tick RESET_TICK reset is pulsed between two ticks.

    parameter real    PERIOD_US     = 400.0;
    parameter real    HIGH_FRACTION = 0.2;
    parameter real    TICK_DELAY_US = 60.0;
    parameter bit     FOLLOW_CODES  = 1'b0;
    parameter real    RANGE_STEP    = 2.0;
    parameter integer STOP_TICK     = 0;
    parameter integer RESUME_TICK   = 0;
    parameter integer RUNS          = 1;
    parameter integer RESTART_TICK  = 0;
    parameter integer RESET_TICK    = 0;

    localparam integer RUN_CYCLES   = 3 * 65_536;
    localparam integer HOLD_CYCLES  = 100;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b1;
    logic       start   = 1'b0;
    logic       tick    = 1'b0;
    logic [2:0] rng;
    logic [6:0] fc;
    logic       done;
    logic       fail;

    trim_engine dut (.*);

    // 10 kHz reference
    always #50_000 clk_ref = ~clk_ref;

    function automatic real period_ns(input logic [2:0] range_code, input logic [6:0] frequency_code);
        if (!FOLLOW_CODES)
            return PERIOD_US * 1000.0;
        return PERIOD_US * 1000.0 * (8.0 + frequency_code) / 135.0 / (RANGE_STEP ** range_code);
    endfunction

    function automatic logic held(input integer number);
        return number >= STOP_TICK && STOP_TICK > 0 && (number < RESUME_TICK || RESUME_TICK == 0);
    endfunction

    // -------------------------------------------------------------------------
    // Phase of the period
    // -------------------------------------------------------------------------
    // The phase advances at the rate the present codes give, so a code that
    // changes part way through a period changes the rest of it, as in the
    // ring. The tick is high for the first HIGH_FRACTION of the phase. The
    // wait for the next edge is cut short at each code change.

    integer tick_number = 0;
    integer ticks_out   = 0;
    real    last_tick   = 0.0;
    real    last_event  = 0.0;
    real    last_width  = 0.0;
    real    phase;
    real    target;
    real    rate;
    real    begun;
    logic   reached;

    task automatic rise();
        tick_number = tick_number + 1;
        if (!held(tick_number)) begin
            ticks_out  = ticks_out + 1;
            last_width = $realtime - last_tick;
            last_tick  = $realtime;
            last_event = $realtime;
            tick       = 1'b1;
        end
    endtask

    initial begin
        #(TICK_DELAY_US * 1000.0);
        phase = 0.0;
        rise();
        forever begin
            target  = tick ? HIGH_FRACTION : 1.0;
            rate    = 1.0 / period_ns(rng, fc);
            begun   = $realtime;
            reached = 1'b0;
            fork : advance
                begin
                    #((target - phase) / rate);
                    reached = 1'b1;
                    disable advance;
                end
                begin
                    @(rng or fc);
                    disable advance;
                end
            join
            if (reached) begin
                phase = target;
                if (tick)
                    tick = 1'b0;
                else begin
                    phase = 0.0;
                    rise();
                end
            end else begin
                phase = phase + ($realtime - begun) * rate;
                if (phase > target)
                    phase = target;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Runs
    // -------------------------------------------------------------------------

    integer ticks_at_start = 0;

    task automatic raise_start();
        ticks_at_start = ticks_out;
        last_event     = $realtime;
        start          = 1'b1;
    endtask

    initial begin
        #1_000 rst_n = 1'b0;
        #1_000 rst_n = 1'b1;
        $display("reset done = %0d fail = %0d", done, fail);
        #18_000;
        for (int run = 1; run <= RUNS; run++) begin
            if (run > 1) begin
                repeat (HOLD_CYCLES) @(posedge clk_ref);
                $display("held done = %0d fail = %0d", done, fail);
                start = 1'b0;
                repeat (4) @(posedge clk_ref);
            end
            raise_start();
            wait (!done);
            wait (done);
            $display("run = %0d done = %0d rng = %0d fc = %0d fail = %0d closing = %0d period_us = %0.1f ticks = %0d quiet_us = %0.1f",
                     run, done, rng, fc, fail, dut.count, last_width / 1000.0, ticks_out - ticks_at_start,
                     ($realtime - last_event) / 1000.0);
        end
        $finish;
    end

    // -------------------------------------------------------------------------
    // Restart and reset in the first run
    // -------------------------------------------------------------------------

    initial begin
        if (RESTART_TICK > 0) begin
            wait (ticks_out - ticks_at_start >= RESTART_TICK && start);
            repeat (5) @(posedge clk_ref);
            start = 1'b0;
            repeat (4) @(posedge clk_ref);
            raise_start();
        end
    end

    initial begin
        if (RESET_TICK > 0) begin
            wait (ticks_out - ticks_at_start >= RESET_TICK && start);
            repeat (5) @(posedge clk_ref);
            rst_n = 1'b0;
            start = 1'b0;
            repeat (2) @(posedge clk_ref);
            $display("between done = %b fail = %b rng = %b fc = %b", done, fail, rng, fc);
            rst_n = 1'b1;
            repeat (4) @(posedge clk_ref);
            raise_start();
        end
    end

    initial begin
        repeat (RUNS * (RUN_CYCLES + HOLD_CYCLES)) @(posedge clk_ref);
        $display("timeout after %0d reference cycles", RUNS * (RUN_CYCLES + HOLD_CYCLES));
        $finish;
    end

endmodule
