// =============================================================================
// logic_tb.sv    Trim engine and timer model on a tester
// =============================================================================

`timescale 1ns / 1ps

module logic_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam time    HALF_PERIOD  = 50_000;
    localparam time    EDGE         = 10;
    localparam integer RUN_CYCLES   = 26 * 256;
    localparam integer HOLD_CYCLES  = 100;
    localparam integer SWEEP_CYCLES = 40 * 256;

    string  mode;
    real    vdd;
    real    temp_c;
    integer tc_code;
    integer runs;
    integer stall_probe;
    integer stall_ticks;
    real    tick_width_us;
    integer restart_probe;
    integer sweep_from;
    integer sweep_to;
    logic   sweeping = 1'b0;

    initial begin
        if (!$value$plusargs("mode=%s", mode))                    mode          = "search";
        if (!$value$plusargs("vdd=%f", vdd))                      vdd           = 1.8;
        if (!$value$plusargs("temp_c=%f", temp_c))                temp_c        = 27.0;
        if (!$value$plusargs("tc=%d", tc_code))                   tc_code       = 0;
        if (!$value$plusargs("runs=%d", runs))                    runs          = 1;
        if (!$value$plusargs("stall_probe=%h", stall_probe))      stall_probe   = 0;
        if (!$value$plusargs("stall_ticks=%d", stall_ticks))      stall_ticks   = 0;
        if (!$value$plusargs("tick_width_us=%f", tick_width_us))  tick_width_us = 0.0;
        if (!$value$plusargs("restart_probe=%h", restart_probe))  restart_probe = 0;
        if (!$value$plusargs("sweep_from=%d", sweep_from))        sweep_from    = 0;
        if (!$value$plusargs("sweep_to=%d", sweep_to))            sweep_to      = 7;
        sweeping = (mode == "sweep");
    end

    // -------------------------------------------------------------------------
    // Reference, reset and start
    // -------------------------------------------------------------------------
    // clk_ref, rst_n and start reach the engine 10 ns after the tester's own
    // edges, so no input changes in the same step as the reference edge that
    // samples it.

    logic clk_source = 1'b0;
    logic rst_source = 1'b1;
    logic start_source = 1'b0;
    logic clk_ref;
    logic rst_n;
    logic start;

    always #HALF_PERIOD clk_source = ~clk_source;

    assign #EDGE clk_ref = clk_source;
    assign #EDGE rst_n   = rst_source;
    assign #EDGE start   = start_source;

    // -------------------------------------------------------------------------
    // Timer model and engine
    // -------------------------------------------------------------------------

    logic [3:0] tc;
    logic [2:0] rng;
    logic [6:0] fc;
    logic [2:0] sweep_rng;
    logic [6:0] sweep_fc;
    logic       ring_tick;
    logic       tick;
    logic       done;
    logic       fail;

    assign tc = tc_code[3:0];

    timer_model ring (
        .vdd    (vdd),
        .temp_c (temp_c),
        .tc     (tc),
        .rng    (sweeping ? sweep_rng : rng),
        .fc     (sweeping ? sweep_fc  : fc),
        .tick   (ring_tick)
    );

    trim_engine dut (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (start),
        .tick    (tick),
        .rng     (rng),
        .fc      (fc),
        .done    (done),
        .fail    (fail)
    );

    // -------------------------------------------------------------------------
    // Tick path
    // -------------------------------------------------------------------------
    // A stall starts at the second tick seen with the engine's probe on
    // stall_probe, which is the tick that would end that trial's count.
    // stall_ticks of 0 holds the tick low for good. A set tick_width_us
    // cuts every tick to that width, as a tester's one-shot would.

    logic   stall_armed = 1'b1;
    logic   stalled     = 1'b0;
    logic   pulse       = 1'b0;
    integer seen        = 0;
    integer masked      = 0;

    always @(posedge ring_tick) begin
        if (stall_armed && stall_probe != 0 && dut.probe == stall_probe[9:0]) begin
            seen = seen + 1;
            if (seen == 2)
                stalled = 1'b1;
        end
        if (stalled) begin
            masked = masked + 1;
            if (stall_ticks != 0 && masked > stall_ticks) begin
                stalled     = 1'b0;
                stall_armed = 1'b0;
            end
        end
        if (!stalled && tick_width_us > 0.0) begin
            pulse = 1'b1;
            #(tick_width_us * 1000.0) pulse = 1'b0;
        end
    end

    assign tick = stalled ? 1'b0 : (tick_width_us > 0.0 ? pulse : ring_tick);

    // -------------------------------------------------------------------------
    // Measurement helpers
    // -------------------------------------------------------------------------

    real period_us;

    task automatic measure_period();
        realtime first;
        @(posedge ring_tick);
        first = $realtime;
        @(posedge ring_tick);
        period_us = ($realtime - first) / 1000.0;
    endtask

    task automatic show_outputs(input string where);
        $display("reset at = %s rng = %b fc = %b done = %b fail = %b", where, rng, fc, done, fail);
    endtask

    task automatic pulse_reset(input string where);
        @(negedge clk_source);
        #(HALF_PERIOD / 2) rst_source = 1'b0;
        start_source = 1'b0;
        repeat (2) @(posedge clk_ref);
        show_outputs({where, " held"});
        #(HALF_PERIOD / 2) rst_source = 1'b1;
        @(posedge clk_ref);
        #1;
        show_outputs({where, " released"});
    endtask

    task automatic search(input integer number);
        start_source = 1'b1;
        wait (done !== 1'b1);
        if (restart_probe != 0) begin
            wait (dut.probe == restart_probe[9:0]);
            start_source = 1'b0;
            repeat (4) @(posedge clk_ref);
            start_source = 1'b1;
        end
        wait (done === 1'b1);
        measure_period();
        $display("run = %0d done = %b fail = %b rng = %b fc = %b closing = %0d period_us = %0.1f",
                 number, done, fail, rng, fc, dut.count, period_us);
    endtask

    task automatic restart();
        repeat (HOLD_CYCLES) @(posedge clk_ref);
        $display("held done = %b fail = %b", done, fail);
        start_source = 1'b0;
        stall_armed  = 1'b0;
        stalled      = 1'b0;
        repeat (4) @(posedge clk_ref);
    endtask

    // -------------------------------------------------------------------------
    // Modes
    // -------------------------------------------------------------------------

    initial begin
        sweep_rng = '0;
        sweep_fc  = '0;
        #1;
        if (mode == "sweep") begin
            for (int code = sweep_from; code <= sweep_to; code++) begin
                sweep_rng = code[2:0];
                sweep_fc  = 7'd127;
                @(posedge ring_tick);
                measure_period();
                $display("sweep rng = %0d fc = 127 period_us = %0.1f", code, period_us);
            end
        end else if (mode == "reset") begin
            #1_000 rst_source = 1'b0;
            repeat (2) @(posedge clk_ref);
            show_outputs("start held");
            rst_source = 1'b1;
            @(posedge clk_ref);
            #1;
            show_outputs("start released");

            start_source = 1'b1;
            wait (dut.probe == 10'b01_0000_0000);
            pulse_reset("range");

            start_source = 1'b1;
            wait (dut.probe == 10'b00_0010_0000);
            pulse_reset("fine");

            search(1);
        end else if (mode == "search") begin
            #1_000 rst_source = 1'b0;
            #1_000 rst_source = 1'b1;
            #18_000;
            for (int number = 1; number <= runs; number++) begin
                if (number > 1)
                    restart();
                search(number);
            end
        end else
            $fatal(1, "logic_tb: unknown mode %s", mode);
        $finish;
    end

    // -------------------------------------------------------------------------
    // Bound
    // -------------------------------------------------------------------------

    initial begin
        #1;
        if (mode == "sweep")
            repeat (SWEEP_CYCLES) @(posedge clk_source);
        else
            repeat ((runs + 2) * (RUN_CYCLES + HOLD_CYCLES)) @(posedge clk_source);
        $display("timeout in mode %s", mode);
        $finish;
    end

endmodule
