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
    localparam integer RUN_CYCLES   = 3 * 65_536;
    localparam integer HOLD_CYCLES  = 100;
    localparam integer SWEEP_CYCLES = 40 * 256;
    localparam real    HIGH_SHARE   = 0.2;

    string  mode;
    string  ring_kind;
    real    vdd;
    real    temp_c;
    integer tc_code;
    integer runs;
    integer stall_tick;
    integer stall_ticks;
    real    tick_width_us;
    integer restart_probe;
    integer sweep_from;
    integer sweep_to;
    real    ring_period_us;
    integer ring_range;
    real    ring_step;
    real    ring_offset;
    real    ring_start_us;
    integer cross_code;
    real    cross_ns;
    logic   sweeping = 1'b0;
    logic   ideal    = 1'b0;

    initial begin
        if (!$value$plusargs("mode=%s", mode))                    mode           = "search";
        if (!$value$plusargs("ring=%s", ring_kind))               ring_kind      = "model";
        if (!$value$plusargs("vdd=%f", vdd))                      vdd            = 1.8;
        if (!$value$plusargs("temp_c=%f", temp_c))                temp_c         = 27.0;
        if (!$value$plusargs("tc=%d", tc_code))                   tc_code        = 0;
        if (!$value$plusargs("runs=%d", runs))                    runs           = 1;
        if (!$value$plusargs("stall_tick=%d", stall_tick))        stall_tick     = 0;
        if (!$value$plusargs("stall_ticks=%d", stall_ticks))      stall_ticks    = 0;
        if (!$value$plusargs("tick_width_us=%f", tick_width_us))  tick_width_us  = 0.0;
        if (!$value$plusargs("restart_probe=%h", restart_probe))  restart_probe  = 0;
        if (!$value$plusargs("sweep_from=%d", sweep_from))        sweep_from     = 0;
        if (!$value$plusargs("sweep_to=%d", sweep_to))            sweep_to       = 7;
        if (!$value$plusargs("ring_period_us=%f", ring_period_us)) ring_period_us = 10_000.0;
        if (!$value$plusargs("ring_range=%d", ring_range))        ring_range     = 0;
        if (!$value$plusargs("ring_step=%f", ring_step))          ring_step      = 2.0;
        if (!$value$plusargs("ring_offset=%f", ring_offset))      ring_offset    = 11.3;
        if (!$value$plusargs("ring_start_us=%f", ring_start_us))  ring_start_us  = 1_000.0;
        if (!$value$plusargs("cross_code=%h", cross_code))        cross_code     = -1;
        if (!$value$plusargs("cross_ns=%f", cross_ns))            cross_ns       = 0.0;
        sweeping = (mode == "sweep");
        ideal    = (ring_kind == "ideal");
        if (!ideal && ring_kind != "model")
            $fatal(1, "logic_tb: unknown ring %s", ring_kind);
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
    logic       model_tick;
    logic       ideal_tick = 1'b0;
    logic       ring_tick;
    logic       tick;
    logic       done;
    logic       fail;

    assign tc        = tc_code[3:0];
    assign ring_tick = ideal ? ideal_tick : model_tick;

    timer_model ring (
        .vdd    (vdd),
        .temp_c (temp_c),
        .tc     (tc),
        .rng    (sweeping ? sweep_rng : rng),
        .fc     (sweeping ? sweep_fc  : fc),
        .tick   (model_tick)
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
    // Ideal ring
    // -------------------------------------------------------------------------
    // The period is ring_period_us at rng ring_range and fc 127, scales with
    // ring_offset + fc and falls by ring_step for each range up. The phase
    // advances at the rate of the present codes, so a code that changes part
    // way through a period changes the rest of it, as in the ring. The tick
    // is high for the first fifth of the phase. A forced tick rises at once.

    real    phase;
    real    target;
    real    rate;
    real    begun;
    logic   reached;
    logic   forced = 1'b0;
    event   force_tick;

    function automatic real ideal_period_ns(input logic [2:0] range_code, input logic [6:0] frequency_code);
        real steps;
        steps = ring_range - int'(range_code);
        return ring_period_us * 1000.0 * (ring_step ** steps)
             * ((ring_offset + frequency_code) / (ring_offset + 127.0));
    endfunction

    initial begin
        #1;
        if (ideal) begin
            #(ring_start_us * 1000.0);
            phase      = 0.0;
            ideal_tick = 1'b1;
            forever begin
                target  = ideal_tick ? HIGH_SHARE : 1.0;
                rate    = 1.0 / ideal_period_ns(rng, fc);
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
                    begin
                        @(force_tick);
                        forced = 1'b1;
                        disable advance;
                    end
                join
                if (forced) begin
                    forced     = 1'b0;
                    phase      = 0.0;
                    ideal_tick = 1'b0;
                    #0 ideal_tick = 1'b1;
                end else if (reached) begin
                    phase = target;
                    if (ideal_tick)
                        ideal_tick = 1'b0;
                    else begin
                        phase      = 0.0;
                        ideal_tick = 1'b1;
                    end
                end else begin
                    phase = phase + ($realtime - begun) * rate;
                    if (phase > target)
                        phase = target;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Tick path
    // -------------------------------------------------------------------------
    // Ticks are numbered from 1 after each start. stall_tick holds the tick
    // low from that tick on, for stall_ticks ticks or, at 0, for good. A set
    // tick_width_us cuts every tick to that width, as a tester's one-shot
    // would.

    logic   stall_armed = 1'b1;
    logic   stalled     = 1'b0;
    logic   pulse       = 1'b0;
    integer numbered    = 0;
    integer masked      = 0;

    always @(posedge ring_tick) begin
        numbered = numbered + 1;
        if (stall_armed && stall_tick != 0 && numbered == stall_tick)
            stalled = 1'b1;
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
    // Threshold crossing
    // -------------------------------------------------------------------------
    // The tick that ends the trial on cross_code is forced cross_ns from the
    // reference edge at which the engine's decision flag changes. flag_next
    // shows that change one edge ahead, so the tick can also come before it.

    realtime flag_moved = 0.0;
    realtime forced_at  = 0.0;
    logic    crossed    = 1'b0;

    always @(dut.flag) flag_moved = $realtime;

    initial begin
        #1;
        if (ideal && cross_code >= 0) begin
            forever begin
                @(posedge clk_ref);
                #1;
                if (!crossed && dut.code == cross_code[9:0] && {rng, fc} == cross_code[9:0]
                        && dut.probe != 0 && dut.flag_next != dut.flag) begin
                    crossed = 1'b1;
                    #(2 * HALF_PERIOD - 1 + cross_ns);
                    forced_at = $realtime;
                    -> force_tick;
                    #1;
                    $display("cross kept = %b", |({rng, fc} & dut.probe));
                    #(2 * HALF_PERIOD);
                    $display("cross offset_ns = %0.1f", forced_at - flag_moved);
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Measurement helpers
    // -------------------------------------------------------------------------

    real     period_us;
    integer  periods    = 0;
    realtime last_event = 0.0;

    always @(posedge tick) begin
        periods    = periods + 1;
        last_event = $realtime;
    end

    task automatic measure_period();
        realtime first;
        @(posedge ring_tick);
        first = $realtime;
        @(posedge ring_tick);
        period_us = ($realtime - first) / 1000.0;
    endtask

    task automatic show_outputs(input string where);
        $display("reset at = %s rng = %b fc = %b loaded = %b done = %b fail = %b",
                 where, rng, fc, dut.loaded, done, fail);
    endtask

    task automatic raise_start();
        start_source = 1'b1;
        periods      = 0;
        numbered     = 0;
        last_event   = $realtime;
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
        @(posedge tick);
        #1;
        show_outputs({where, " ticked"});
    endtask

    task automatic search(input integer number);
        realtime quiet;
        integer  counted;
        raise_start();
        wait (done !== 1'b1);
        if (restart_probe != 0) begin
            wait (dut.probe == restart_probe[9:0]);
            start_source = 1'b0;
            repeat (4) @(posedge clk_ref);
            raise_start();
        end
        wait (done === 1'b1);
        quiet   = $realtime - last_event;
        counted = periods;
        measure_period();
        $display("run = %0d done = %b fail = %b rng = %b fc = %b closing = %0d period_us = %0.1f periods = %0d quiet_us = %0.1f",
                 number, done, fail, rng, fc, dut.count, period_us, counted, quiet / 1000.0);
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

            raise_start();
            wait (dut.probe == 10'b01_0000_0000);
            pulse_reset("range");

            raise_start();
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
