// =============================================================================
// model_tester.sv    Fixed-condition run of the real-number model
// =============================================================================

`timescale 1ns / 1ps

module model_tester;

    real        vdd;
    real        temp_c;
    logic [3:0] tc;
    logic [2:0] rng;
    logic [6:0] fc;
    logic       tick;

    integer     code;
    integer     periods;
    integer     file;
    string      path;

    realtime    first;
    realtime    last;
    integer     count;

    timer_model model (.vdd(vdd), .temp_c(temp_c), .tc(tc), .rng(rng), .fc(fc), .tick(tick));

    // -------------------------------------------------------------------------
    // Conditions
    // -------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))       $fatal(1, "model_tester: no +vdd=");
        if (!$value$plusargs("temp=%f", temp_c))   $fatal(1, "model_tester: no +temp=");
        if (!$value$plusargs("periods=%d", periods) || periods < 1)
            $fatal(1, "model_tester: no +periods= of at least 1");
        if (!$value$plusargs("tc=%d", code))  $fatal(1, "model_tester: no +tc=");
        tc = code;
        if (!$value$plusargs("rng=%d", code)) $fatal(1, "model_tester: no +rng=");
        rng = code;
        if (!$value$plusargs("fc=%d", code))  $fatal(1, "model_tester: no +fc=");
        fc = code;
        file = 0;
        if ($value$plusargs("ticks=%s", path)) begin
            file = $fopen(path, "w");
            if (file == 0) $fatal(1, "model_tester: cannot write %s", path);
        end
        count = 0;
    end

    // -------------------------------------------------------------------------
    // Tick rises
    // -------------------------------------------------------------------------

    always @(posedge tick) begin
        if (file != 0) $fwrite(file, "%.12e\n", $realtime * 1.0e-9);
        if (count == 0) first = $realtime;
        last  = $realtime;
        count = count + 1;
        if (count == periods + 1) begin
            $display("period_s = %.12e", (last - first) * 1.0e-9 / periods);
            if (file != 0) $fclose(file);
            $finish;
        end
    end

endmodule
