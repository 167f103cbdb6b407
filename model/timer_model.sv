// =============================================================================
// timer_model.sv    Real-number model of the five-stage timer
// =============================================================================

`timescale 1ns / 1ps

module timer_model (
    input  real        vdd,      // V
    input  real        temp_c,   // C
    input  logic [3:0] tc,
    input  logic [2:0] rng,
    input  logic [6:0] fc,
    output logic       tick      // high while stage 4 charges, one stage time in five
);

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    // Read from +timer_params=PATH, one "name value" a line in SI units. The
    // block figure behind each is noted beside it.

    localparam int STAGES = 5;
    localparam int POINTS = 64;     // Simpson intervals of the leakage integral
    localparam int POLES  = 8;      // flicker poles, one a decade from 10 uHz
    localparam real LN10  = 2.302585092994046;
    localparam real PI    = 3.141592653589793;
    localparam real SAMPLE_NS = 1.0;  // code sample after each stage start

    // reference point of every fit
    real temp_ref;                  // C
    real vdd_ref;                   // V

    // frequency array (AC admittance of the forced node at fc 0 and 127)
    real c_zero;                    // F
    real c_unit;                    // F

    // native branch (DC node sweeps at every fit temperature and supply)
    real i_native;                  // A, node at 0 V, reference range
    real native_temp;               // 1/C, ln I at 0 V
    real native_temp_2;             // 1/C^2
    real native_supply;             // 1/V
    real native_fall;               // 1/V, fall of ln I with node voltage
    real native_fall_temp;          // 1/V/C
    real native_fall_temp_2;        // 1/V/C^2
    real native_bend;               // 1/V^2
    real range_units [8];           // leakage integral of the reference range over each range's

    // one off-PMOS TC unit (tc 15 sweep less tc 0, over 15)
    real i_pmos;                    // A
    real pmos_temp;
    real pmos_temp_2;
    real pmos_supply;
    real pmos_fall;
    real pmos_fall_temp;
    real pmos_fall_temp_2;
    real pmos_bend;

    // boost onset (DC node voltage where o1 leaves its rail)
    real boost_onset;               // V
    real boost_onset_temp;          // V/C
    real boost_onset_temp_2;        // V/C^2
    real boost_onset_supply;        // V/V

    // rest of the stage (one-stage transients at two frequency codes)
    // The inverter's slew past the onset grows near the square root of the
    // node's C / I, so the rest is a power of that pace, fitted per temperature.
    // The current a TC code adds shortens it nearly in proportion, so that
    // current has its own power, from one transient at the top TC code.
    real rest_time;                 // s, at the reference pace
    real rest_time_temp;            // 1/C, ln of the rest
    real rest_time_temp_2;          // 1/C^2
    real rest_time_supply;          // 1/V
    real rest_pace;                 // s/V, reference C / I(onset)
    real rest_power;
    real rest_power_temp;           // 1/C
    real rest_power_temp_2;         // 1/C^2
    real rest_power_tc;             // power of the current ratio a TC code brings
    real rest_power_tc_temp;        // 1/C
    real rest_power_tc_cap;         // per ln C / C(127)

    // noise (.noise of the charging path and the threshold inverter)
    real white_charge;              // C, stage variance times the stage charge
    real flicker_level;             // h-1 of the fractional stage time

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------

    string names  [$];
    real   values [$];

    function automatic real lookup(input string name);
        foreach (names[index])
            if (names[index] == name) return values[index];
        $fatal(1, "timer_model: parameter %s is missing from the parameter file", name);
        return 0.0;
    endfunction

    task automatic load(input string path);
        integer file;
        integer count;
        integer cut;
        string  line;
        string  name;
        real    value;
        integer line_number;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "timer_model: cannot open %s", path);
        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (count == 0) break;
            line_number = line_number + 1;

            // strip comment and blanks
            cut = -1;
            for (int position = 0; position < line.len(); position++)
                if (cut < 0 && line[position] == "#") cut = position;
            if (cut >= 0) line = line.substr(0, cut - 1);
            if (cut == 0) line = "";
            if (blank(line)) continue;

            count = $sscanf(line, "%s %f", name, value);
            if (count != 2 || !single_pair(line))
                $fatal(1, "timer_model: %s line %0d is not a name and a number: %s", path, line_number, line);
            names.push_back(name);
            values.push_back(value);
        end
        $fclose(file);
    endtask

    function automatic bit space(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit blank(input string line);
        for (int position = 0; position < line.len(); position++)
            if (!space(line[position])) return 0;
        return 1;
    endfunction

    // $sscanf stops at the first bad field, so the words are counted too
    function automatic bit single_pair(input string line);
        int words;
        bit inside_word;
        words = 0;
        inside_word = 0;
        for (int position = 0; position < line.len(); position++) begin
            if (space(line[position])) inside_word = 0;
            else if (!inside_word) begin
                inside_word = 1;
                words = words + 1;
            end
        end
        return words == 2;
    endfunction

    task automatic read_parameters();
        string path;
        if (!$value$plusargs("timer_params=%s", path))
            $fatal(1, "timer_model: no +timer_params=PATH given");
        load(path);

        temp_ref           = lookup("temp_ref");
        vdd_ref            = lookup("vdd_ref");
        c_zero             = lookup("c_zero");
        c_unit             = lookup("c_unit");
        i_native           = lookup("i_native");
        native_temp        = lookup("native_temp");
        native_temp_2      = lookup("native_temp_2");
        native_supply      = lookup("native_supply");
        native_fall        = lookup("native_fall");
        native_fall_temp   = lookup("native_fall_temp");
        native_fall_temp_2 = lookup("native_fall_temp_2");
        native_bend        = lookup("native_bend");
        for (int code = 0; code < 8; code++)
            range_units[code] = lookup($sformatf("range_units_%0d", code));
        i_pmos             = lookup("i_pmos");
        pmos_temp          = lookup("pmos_temp");
        pmos_temp_2        = lookup("pmos_temp_2");
        pmos_supply        = lookup("pmos_supply");
        pmos_fall          = lookup("pmos_fall");
        pmos_fall_temp     = lookup("pmos_fall_temp");
        pmos_fall_temp_2   = lookup("pmos_fall_temp_2");
        pmos_bend          = lookup("pmos_bend");
        boost_onset        = lookup("boost_onset");
        boost_onset_temp   = lookup("boost_onset_temp");
        boost_onset_temp_2 = lookup("boost_onset_temp_2");
        boost_onset_supply = lookup("boost_onset_supply");
        rest_time          = lookup("rest_time");
        rest_time_temp     = lookup("rest_time_temp");
        rest_time_temp_2   = lookup("rest_time_temp_2");
        rest_time_supply   = lookup("rest_time_supply");
        rest_pace          = lookup("rest_pace");
        rest_power         = lookup("rest_power");
        rest_power_temp    = lookup("rest_power_temp");
        rest_power_temp_2  = lookup("rest_power_temp_2");
        rest_power_tc      = lookup("rest_power_tc");
        rest_power_tc_temp = lookup("rest_power_tc_temp");
        rest_power_tc_cap  = lookup("rest_power_tc_cap");
        white_charge       = lookup("white_charge");
        flicker_level      = lookup("flicker_level");
    endtask

    // -------------------------------------------------------------------------
    // Stage time
    // -------------------------------------------------------------------------
    //   Ts       = C(fc) * integral from 0 to Vb of dV / I(V)  +  rest
    //   I(V)     = units(rng) In(V) + tc Ip(V)
    //   ln In(V) = ln i_native + a1 dT + a2 dT^2 + s dVdd - f(dT) V - b V^2
    //   rest     = rest_time(dT, dVdd) * (C / (I0(Vb) rest_pace)) ^ p(dT) * (I0(Vb) / I(Vb)) ^ q(dT, C)
    //   I0(V)    = I(V) at tc 0

    function automatic real branch(input real volts, input real current, input real temp, input real temp_2,
                                   input real supply, input real fall, input real fall_temp,
                                   input real fall_temp_2, input real bend, input real dt, input real dv);
        real exponent;
        exponent = temp * dt + temp_2 * dt * dt + supply * dv
                 - (fall + fall_temp * dt + fall_temp_2 * dt * dt) * volts - bend * volts * volts;
        return current * $exp(exponent);
    endfunction

    function automatic real node_current(input real volts, input real dt, input real dv,
                                         input int tc_code, input int range_code);
        return range_units[range_code]
                 * branch(volts, i_native, native_temp, native_temp_2, native_supply,
                          native_fall, native_fall_temp, native_fall_temp_2, native_bend, dt, dv)
             + tc_code
                 * branch(volts, i_pmos, pmos_temp, pmos_temp_2, pmos_supply,
                          pmos_fall, pmos_fall_temp, pmos_fall_temp_2, pmos_bend, dt, dv);
    endfunction

    function automatic real capacitance(input int fc_code);
        return c_zero + fc_code * c_unit;
    endfunction

    function automatic real onset(input real dt, input real dv);
        return boost_onset + boost_onset_temp * dt + boost_onset_temp_2 * dt * dt + boost_onset_supply * dv;
    endfunction

    function automatic real stage_seconds(input real supply, input real temp,
                                          input int tc_code, input int range_code, input int fc_code);
        real dt, dv, top, step, total, weight, cap, rest, power, native, share;
        dt  = temp - temp_ref;
        dv  = supply - vdd_ref;
        top = onset(dt, dv);
        cap = capacitance(fc_code);

        // leakage integral up to the boost onset
        step  = top / POINTS;
        total = 0.0;
        for (int point = 0; point <= POINTS; point++) begin
            weight = (point == 0 || point == POINTS) ? 1.0 : ((point % 2) ? 4.0 : 2.0);
            total  = total + weight / node_current(point * step, dt, dv, tc_code, range_code);
        end
        total = total * step / 3.0;

        // inverter slew, boost and handoff
        rest  = rest_time * $exp(rest_time_temp * dt + rest_time_temp_2 * dt * dt + rest_time_supply * dv);
        power = rest_power + rest_power_temp * dt + rest_power_temp_2 * dt * dt;
        native = node_current(top, dt, dv, 0, range_code);
        share  = rest_power_tc + rest_power_tc_temp * dt + rest_power_tc_cap * $ln(cap / capacitance(127));
        rest   = rest * $pow(cap / (native * rest_pace), power)
                      * $pow(native / node_current(top, dt, dv, tc_code, range_code), share);
        return cap * total + rest;
    endfunction

    // -------------------------------------------------------------------------
    // Noise
    // -------------------------------------------------------------------------
    // Flicker is a sum of first-order processes, one a decade. Each carries
    // h-1 ln 10 of variance, which makes the sum 1/f within a fraction of a dB.

    integer seed;
    bit     noisy;
    real    flicker [POLES];

    function automatic real uniform();
        integer draw;
        draw = $random(seed);
        return ($itor(draw) + 2147483648.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    function automatic real pole_hz(input int pole);
        return 1.0e-5 * (10.0 ** pole);
    endfunction

    task automatic start_flicker();
        for (int pole = 0; pole < POLES; pole++)
            flicker[pole] = $sqrt(flicker_level * LN10) * gaussian();
    endtask

    real keep  [POLES];
    real drive [POLES];

    task automatic set_poles(input real seconds);
        for (int pole = 0; pole < POLES; pole++) begin
            keep[pole]  = $exp(-2.0 * PI * pole_hz(pole) * seconds);
            drive[pole] = $sqrt(flicker_level * LN10 * (1.0 - keep[pole] * keep[pole]));
        end
    endtask

    function automatic real flicker_step();
        real sum;
        sum = 0.0;
        for (int pole = 0; pole < POLES; pole++) begin
            flicker[pole] = keep[pole] * flicker[pole] + drive[pole] * gaussian();
            sum = sum + flicker[pole];
        end
        return sum;
    endfunction

    // -------------------------------------------------------------------------
    // Ring
    // -------------------------------------------------------------------------

    real    seconds;
    real    last_vdd, last_temp;
    int     last_code;
    int     code;
    int     stage;
    real    white_sigma;

    initial begin
        tick = 1'b0;
        read_parameters();
        if (!$value$plusargs("timer_seed=%d", seed)) seed = 1;
        noisy = 1;
        if ($test$plusargs("timer_noise=0")) noisy = 0;
        start_flicker();
        last_code = -1;

        // Icarus does not wake a wait on a real port, so the inputs are polled
        while ((^{tc, rng, fc} === 1'bx) || !(vdd > 0.0)) #1;

        // Codes and conditions are sampled at each stage start, and the
        // nominal stage time is kept until one of them changes. The sample
        // is taken 1 ns into the stage, so a code that a register loads at
        // this tick's rise applies to the stage that the tick starts, as it
        // does in the ring. The stage time itself is unchanged.
        stage = 0;
        forever begin
            tick = (stage == STAGES - 1);
            #(SAMPLE_NS);

            if ((^{tc, rng, fc} === 1'bx)) $fatal(1, "timer_model: a code pin is unknown at %t", $realtime);
            code = {tc, rng, fc};
            if (code != last_code || vdd != last_vdd || temp_c != last_temp) begin
                seconds = stage_seconds(vdd, temp_c, tc, rng, fc);
                if (!(seconds > 0.0)) $fatal(1, "timer_model: stage time %g s at %g V, %g C", seconds, vdd, temp_c);
                white_sigma = $sqrt(white_charge / (capacitance(fc) * onset(temp_c - temp_ref, vdd - vdd_ref)));
                set_poles(seconds);
                last_code = code;
                last_vdd  = vdd;
                last_temp = temp_c;
            end

            if (noisy) #(1.0e9 * seconds * (1.0 + white_sigma * gaussian() + flicker_step()) - SAMPLE_NS);
            else       #(1.0e9 * seconds - SAMPLE_NS);
            stage = (stage + 1) % STAGES;
        end
    end

endmodule
