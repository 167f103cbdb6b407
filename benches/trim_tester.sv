// =============================================================================
// trim_tester.sv    Tester around the trim engine for the search run
// =============================================================================

`timescale 1ns / 1ps

module trim_tester (
    input  logic       tick,
    output logic [2:0] rng,
    output logic [6:0] fc,
    output logic       done,
    output logic       fail
);

    // The 10 kHz reference, reset and start run in the engine's own time
    // base. As analog sources their 10 ns edges forced small steps on the
    // ring every 50 us and set the search's run time.
    localparam time HALF_PERIOD = 50_000;

    logic clk_ref;
    logic rst_n;
    logic start;

    initial begin
        clk_ref = 1'b0;
        forever #HALF_PERIOD clk_ref = ~clk_ref;
    end

    initial begin
        rst_n = 1'b1;
        start = 1'b0;
        #1_000  rst_n = 1'b0;
        #1_000  rst_n = 1'b1;
        #18_000 start = 1'b1;
    end

    trim_engine engine (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .start   (start),
        .tick    (tick),
        .rng     (rng),
        .fc      (fc),
        .done    (done),
        .fail    (fail)
    );

endmodule
