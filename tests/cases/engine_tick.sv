// =============================================================================
// engine_tick.sv    Trim engine against a fixed tick source
// =============================================================================

`timescale 1ns / 1ps

module engine_tick;

    parameter real TICK_PERIOD_US = 400.0;
    parameter real TICK_HIGH_US   = 60.0;
    parameter real TICK_DELAY_US  = 60.0;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b1;
    logic       start   = 1'b0;
    logic       tick    = 1'b0;
    logic [2:0] rng;
    logic [6:0] fc;
    logic       done;

    trim_engine dut (.*);

    // 10 kHz reference
    always #50_000 clk_ref = ~clk_ref;

    // tick pulses, placed between reference edges
    initial begin
        #(TICK_DELAY_US * 1000.0);
        forever begin
            tick = 1'b1;
            #(TICK_HIGH_US * 1000.0);
            tick = 1'b0;
            #((TICK_PERIOD_US - TICK_HIGH_US) * 1000.0);
        end
    end

    initial begin
        #1_000 rst_n = 1'b0;
        #1_000 rst_n = 1'b1;
        #18_000 start = 1'b1;
        wait (done);
        $display("rng = %0d fc = %0d", rng, fc);
        $finish;
    end

    initial begin
        #1_000_000_000;
        $display("timeout");
        $finish;
    end

endmodule
