//------------------------------------------------------------------------------
// tsar_model.sv   Real-number model of the tsar_core analog macro
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module tsar_model (
    input  logic       smp,
    input  logic       smp_cal,
    input  logic       clkc,
    input  logic [8:0] swp,
    input  logic [8:0] swn,
    input  logic       swh,
    input  logic [3:0] trim,
    input  real        vinp,
    input  real        vinn,
    output logic       cmp
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  UNITS     = 10;     // bits 8..0 at index 8..0, terminating unit at 9
    localparam int  CODES     = 16;
    // Interval between events is cut into this many steps when an inductance
    // is given, so the result does not depend on how long the run takes.
    localparam int  STEPS     = 64;

    //--------------------------------------------------------------------------
    // Parameter file
    //--------------------------------------------------------------------------
    localparam int KEYS = 4*UNITS + 12 + 9*CODES;

    string names [KEYS];
    real   values[KEYS];
    bit    given [KEYS];

    real cap_p[UNITS], cap_n[UNITS];
    real cbot_p[UNITS], cbot_n[UNITS];
    real c_top_p, c_top_n, c_sample, ron_msb;
    real comp_noise, comp_offset_sigma, dist_a2, dist_a3;
    real cdec_p, cdec_n, temp_k, vdd;
    real vrefp_code[CODES], vrefn_code[CODES], vcm_code[CODES];
    real rout_p[CODES], rout_n[CODES], lout_p[CODES], lout_n[CODES];
    real islew_p[CODES], islew_n[CODES];

    function automatic string unit_name(input string side, input int index);
        if (index == UNITS - 1) return $sformatf("cap_%s_t", side);
        return $sformatf("cap_%s_%0d", side, index);
    endfunction

    function automatic string cbot_name(input string side, input int index);
        if (index == UNITS - 1) return $sformatf("cbot_%s_t", side);
        return $sformatf("cbot_%s_%0d", side, index);
    endfunction

    task automatic list_keys();
        int k;
        k = 0;
        for (int i = 0; i < UNITS; i++) begin
            names[k++] = unit_name("p", i);
            names[k++] = unit_name("n", i);
            names[k++] = cbot_name("p", i);
            names[k++] = cbot_name("n", i);
        end
        names[k++] = "temp_k";            names[k++] = "vdd";
        names[k++] = "c_top_p";           names[k++] = "c_top_n";
        names[k++] = "c_sample";          names[k++] = "ron_msb";
        names[k++] = "comp_noise";        names[k++] = "comp_offset_sigma";
        names[k++] = "dist_a2";           names[k++] = "dist_a3";
        names[k++] = "cdec_p";            names[k++] = "cdec_n";
        for (int c = 0; c < CODES; c++) begin
            names[k++] = $sformatf("vrefp_%0d", c);
            names[k++] = $sformatf("vrefn_%0d", c);
            names[k++] = $sformatf("vcm_%0d", c);
            names[k++] = $sformatf("rout_p_%0d", c);
            names[k++] = $sformatf("rout_n_%0d", c);
            names[k++] = $sformatf("lout_p_%0d", c);
            names[k++] = $sformatf("lout_n_%0d", c);
            names[k++] = $sformatf("islew_p_%0d", c);
            names[k++] = $sformatf("islew_n_%0d", c);
        end
        for (int i = 0; i < KEYS; i++) given[i] = 1'b0;
    endtask

    function automatic int key_index(input string name);
        for (int i = 0; i < KEYS; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic real get(input string name);
        int i;
        i = key_index(name);
        if (i < 0 || !given[i]) $fatal(1, "tsar_model: parameter %s is missing", name);
        return values[i];
    endfunction

    // Keys the model does not use are accepted, so that the parameter file
    // can carry figures for other benches.
    task automatic read_params(input string path);
        int    file, count, line_number, index;
        string line, name, rest;
        real   number;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tsar_model: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            name  = "";
            rest  = "";
            count = $sscanf(line, "%s %f %s", name, number, rest);
            if (count <= 0 || name == "") continue;
            if (count != 2)
                $fatal(1, "tsar_model: %s line %0d is not a name and a number: %s",
                       path, line_number, line);
            index = key_index(name);
            if (index >= 0) begin
                values[index] = number;
                given[index]  = 1'b1;
            end
        end
        $fclose(file);
    endtask

    task automatic load(input string path);
        read_params(path);
        for (int i = 0; i < UNITS; i++) begin
            cap_p[i] = get(unit_name("p", i));
            cap_n[i] = get(unit_name("n", i));
            cbot_p[i] = get(cbot_name("p", i));
            cbot_n[i] = get(cbot_name("n", i));
        end
        temp_k            = get("temp_k");
        vdd               = get("vdd");
        c_top_p           = get("c_top_p");
        c_top_n           = get("c_top_n");
        c_sample          = get("c_sample");
        ron_msb           = get("ron_msb");
        comp_noise        = get("comp_noise");
        comp_offset_sigma = get("comp_offset_sigma");
        dist_a2           = get("dist_a2");
        dist_a3           = get("dist_a3");
        cdec_p            = get("cdec_p");
        cdec_n            = get("cdec_n");
        for (int c = 0; c < CODES; c++) begin
            vrefp_code[c] = get($sformatf("vrefp_%0d", c));
            vrefn_code[c] = get($sformatf("vrefn_%0d", c));
            vcm_code[c]   = get($sformatf("vcm_%0d", c));
            rout_p[c]     = get($sformatf("rout_p_%0d", c));
            rout_n[c]     = get($sformatf("rout_n_%0d", c));
            lout_p[c]     = get($sformatf("lout_p_%0d", c));
            lout_n[c]     = get($sformatf("lout_n_%0d", c));
            islew_p[c]    = get($sformatf("islew_p_%0d", c));
            islew_n[c]    = get($sformatf("islew_n_%0d", c));
            if (rout_p[c] <= 0.0 || rout_n[c] <= 0.0 || islew_p[c] <= 0.0 ||
                islew_n[c] <= 0.0 || lout_p[c] < 0.0 || lout_n[c] < 0.0)
                $fatal(1, "tsar_model: rail parameters of code %0d out of range", c);
        end
        if (cdec_p <= 0.0 || cdec_n <= 0.0 || temp_k <= 0.0)
            $fatal(1, "tsar_model: cdec and temp_k must be positive");
    endtask

    //--------------------------------------------------------------------------
    // State
    //--------------------------------------------------------------------------
    // Levels are -1 (vrefn), 0 (vcm) and +1 (vrefp). A rail error is positive
    // when the rail has given charge, so vrefp sags by err_p and vrefn rises
    // by err_n. cur_p and cur_n are the replacement currents through lout.
    int  level_p[UNITS], level_n[UNITS];
    int  code;
    bit  loaded   = 1'b0;
    bit  tracking = 1'b0;
    bit  on_input = 1'b0;
    real q_top_p, q_top_n;
    real err_p, err_n, cur_p, cur_n;
    real last_time;
    real step_p, step_n, switch_time;
    real offset;
    real top_p, top_n;
    real vcm_rail;
    int  conflicts = 0;

    // A quiet model keeps drawing comparator noise and kT/C but adds none,
    // so its offset and every later draw stay those of the seed.
    bit noise_on = 1'b1;

    integer seed        = 1;
    integer seed_ktc    = 1;
    integer seed_strobe = 1;
    integer seed_offset = 1;

    localparam int KTC = 0, STROBE = 1, OFFSET = 2;

    function automatic real gauss(input int stream);
        integer draw;
        case (stream)
            KTC:     draw = $dist_normal(seed_ktc,    0, 1000000);
            STROBE:  draw = $dist_normal(seed_strobe, 0, 1000000);
            default: draw = $dist_normal(seed_offset, 0, 1000000);
        endcase
        return draw / 1.0e6;
    endfunction

    function automatic real now();
        return $realtime * 1.0e-9;
    endfunction

    //--------------------------------------------------------------------------
    // Array
    //--------------------------------------------------------------------------
    // level of unit i of the P side (positive) or the N side
    function automatic int level_of(input bit positive, input int i);
        int level;
        if (i == UNITS - 1) return (positive && swh === 1'b1) ? 1 : 0;
        level = (swp[i] === 1'b1) ? 1 : (swn[i] === 1'b1) ? -1 : 0;
        return positive ? level : -level;
    endfunction

    function automatic real rail(input int level);
        if (level > 0) return vrefp_code[code] - err_p;
        if (level < 0) return vrefn_code[code] + err_n;
        return vcm_code[code];
    endfunction

    // whole capacitance of each side, set by restart
    real side_p, side_n;

    function automatic real total_p();
        return side_p;
    endfunction

    function automatic real total_n();
        return side_n;
    endfunction

    // bottom-plate term sum C_i V_i of each side
    function automatic real bottom_p();
        real high, low, middle;
        high   = 0.0;
        low    = 0.0;
        middle = 0.0;
        for (int i = 0; i < UNITS; i++)
            if (level_p[i] > 0)      high   += cap_p[i];
            else if (level_p[i] < 0) low    += cap_p[i];
            else                      middle += cap_p[i];
        return high * rail(1) + low * rail(-1) + middle * rail(0);
    endfunction

    function automatic real bottom_n();
        real high, low, middle;
        high   = 0.0;
        low    = 0.0;
        middle = 0.0;
        for (int i = 0; i < UNITS; i++)
            if (level_n[i] > 0)      high   += cap_n[i];
            else if (level_n[i] < 0) low    += cap_n[i];
            else                      middle += cap_n[i];
        return high * rail(1) + low * rail(-1) + middle * rail(0);
    endfunction

    // sampled input with the distortion of the sampling switch
    function automatic real track_p();
        real diff, common;
        if (!on_input) return vcm_code[code];
        diff   = vinp - vinn;
        common = 0.5 * (vinp + vinn);
        return common + 0.5 * (diff + dist_a2 * diff**2 + dist_a3 * diff**3);
    endfunction

    function automatic real track_n();
        real diff, common;
        if (!on_input) return vcm_code[code];
        diff   = vinp - vinn;
        common = 0.5 * (vinp + vinn);
        return common - 0.5 * (diff + dist_a2 * diff**2 + dist_a3 * diff**3);
    endfunction

    // top plates settled on the present bottom plates and rails
    function automatic real plate_p();
        if (tracking) return track_p();
        return (q_top_p + bottom_p()) / total_p();
    endfunction

    function automatic real plate_n();
        if (tracking) return track_n();
        return (q_top_n + bottom_n()) / total_n();
    endfunction

    //--------------------------------------------------------------------------
    // Rail recovery
    //--------------------------------------------------------------------------
    // First order: the buffer replaces charge with min(e/Rout, Islew), which
    // is a slew down to the knee Islew*Rout and an exponential below it.
    function automatic real first_order(input real error, input real rout,
                                        input real cdec, input real islew,
                                        input real span);
        real knee, slewing;
        knee = islew * rout;
        if (error <= knee) return error * $exp(-span / (rout * cdec));
        slewing = (error - knee) * cdec / islew;
        if (span <= slewing) return error - islew * span / cdec;
        return knee * $exp(-(span - slewing) / (rout * cdec));
    endfunction

    // Second order: Rout + sL against Cdec, de/dt = -i/Cdec and
    // L di/dt = e - Rout i, advanced by its exact exponential over span.
    task automatic step_matrix(output real f11, output real f12,
                               output real f21, output real f22,
                               input real rout, input real lout,
                               input real cdec, input real span);
        real a12, a21, a22, m, disc, root, s1, s2, g1, g2;
        a12  = -1.0 / cdec;
        a21  = 1.0 / lout;
        a22  = -rout / lout;
        m    = 0.5 * a22;
        disc = m*m - 1.0 / (lout * cdec);
        if (disc > 1.0e-9 * m*m) begin
            root = $sqrt(disc);
            s1 = m + root;
            s2 = m - root;
            g1 = $exp(s1 * span);
            g2 = $exp(s2 * span);
            f11 = (g1 * (-s2) - g2 * (-s1)) / (s1 - s2);
            f22 = (g1 * (a22 - s2) - g2 * (a22 - s1)) / (s1 - s2);
            f12 = a12 * (g1 - g2) / (s1 - s2);
            f21 = a21 * (g1 - g2) / (s1 - s2);
        end else if (disc < -1.0e-9 * m*m) begin
            root = $sqrt(-disc);
            g1 = $exp(m * span);
            g2 = $sin(root * span) / root;
            f11 = g1 * ($cos(root * span) - g2 * m);
            f22 = g1 * ($cos(root * span) + g2 * (a22 - m));
            f12 = g1 * g2 * a12;
            f21 = g1 * g2 * a21;
        end else begin
            g1 = $exp(m * span);
            f11 = g1 * (1.0 - span * m);
            f22 = g1 * (1.0 + span * (a22 - m));
            f12 = g1 * span * a12;
            f21 = g1 * span * a21;
        end
    endtask

    task automatic linear_step(inout real error, inout real current,
                               input real rout, input real lout,
                               input real cdec, input real span);
        real f11, f12, f21, f22, e0;
        step_matrix(f11, f12, f21, f22, rout, lout, cdec, span);
        e0      = error;
        error   = f11 * e0 + f12 * current;
        current = f21 * e0 + f22 * current;
    endtask

    // The current is held at Islew, a slew of the error, while the linear
    // response would exceed it and the error is above the knee Islew*Rout.
    // A step that would cross Islew is taken as slewing from its start,
    // which is exact for a small L and off by the current's rise time else.
    // A rail within a nanovolt of settled is taken as settled, far below
    // the 0.78 mV LSB, so that idle intervals cost no steps. Below the knee
    // one exact step covers the interval.
    task automatic second_order(inout real error, inout real current,
                                input real rout, input real lout,
                                input real cdec, input real islew,
                                input real span);
        real h, knee, slewing, e_try, i_try;
        real f11, f12, f21, f22;
        if ((error < 0.0 ? -error : error) < 1.0e-9 &&
            (current < 0.0 ? -current : current) * rout < 1.0e-9) begin
            error   = 0.0;
            current = 0.0;
            return;
        end
        knee = islew * rout;

        // below the knee and the current limit the response is linear
        if (error <= knee && current <= islew) begin
            linear_step(error, current, rout, lout, cdec, span);
            if (current > islew) current = islew;
            return;
        end

        h = span / STEPS;
        step_matrix(f11, f12, f21, f22, rout, lout, cdec, h);
        for (int s = 0; s < STEPS; s++) begin
            e_try = f11 * error + f12 * current;
            i_try = f21 * error + f22 * current;
            if (error > knee && (current >= islew || i_try > islew)) begin
                slewing = (error - knee) * cdec / islew;
                current = islew;
                if (slewing >= h) begin
                    error = error - islew * h / cdec;
                end else begin
                    error = knee;
                    linear_step(error, current, rout, lout, cdec, h - slewing);
                end
            end else begin
                error   = e_try;
                current = i_try;
            end
            if (current > islew) current = islew;
        end
    endtask

    task automatic advance();
        real span, slew_p, slew_n;
        span = now() - last_time;
        slew_p = class_a(1'b1, last_time, now());
        slew_n = class_a(1'b0, last_time, now());
        last_time = now();
        if (span <= 0.0) return;
        if (lout_p[code] > 0.0)
            second_order(err_p, cur_p, rout_p[code], lout_p[code], cdec_p, slew_p, span);
        else begin
            err_p = first_order(err_p, rout_p[code], cdec_p, slew_p, span);
            cur_p = (err_p > slew_p * rout_p[code]) ? slew_p : err_p / rout_p[code];
        end
        if (lout_n[code] > 0.0)
            second_order(err_n, cur_n, rout_n[code], lout_n[code], cdec_n, slew_n, span);
        else begin
            err_n = first_order(err_n, rout_n[code], cdec_n, slew_n, span);
            cur_n = (err_n > slew_n * rout_n[code]) ? slew_n : err_n / rout_n[code];
        end
    endtask

    //--------------------------------------------------------------------------
    // Start
    //--------------------------------------------------------------------------
    // Loads a parameter set and starts from settled rails with the top
    // plates at vcm. A bench can call it to change parameter sets in one run.
    task automatic restart(input string path);
        list_keys();
        load(path);

        // separate streams, so that a change in the number of strobes does
        // not move the offset or the sampling noise
        seed_offset = seed;
        seed_ktc    = seed + 1000003;
        seed_strobe = seed + 2000029;
        offset = comp_offset_sigma * gauss(OFFSET);

        side_p = c_top_p + c_sample;
        side_n = c_top_n + c_sample;
        foreach (cap_p[i]) side_p += cap_p[i];
        foreach (cap_n[i]) side_n += cap_n[i];

        code = (^trim === 1'bx) ? CODES - 1 : int'(trim);
        vcm_rail = vcm_code[code];
        read_lag(path);
        for (int i = 0; i < UNITS; i++) begin
            level_p[i] = level_of(1'b1, i);
            level_n[i] = level_of(1'b0, i);
        end
        err_p = 0.0;  err_n = 0.0;
        cur_p = 0.0;  cur_n = 0.0;
        step_p = 0.0; step_n = 0.0;
        switch_time = now();
        last_time   = now();
        tracking = (smp === 1'b1 || smp_cal === 1'b1);
        on_input = (smp === 1'b1);
        q_top_p = total_p() * vcm_code[code] - bottom_p();
        q_top_n = total_n() * vcm_code[code] - bottom_n();
        top_p = vcm_code[code];
        top_n = vcm_code[code];
        loaded = 1'b1;
    endtask

    initial begin
        string path;
        cmp = 1'b0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "tsar_model: +params=FILE is required");
        void'($value$plusargs("seed=%d", seed));
        restart(path);
    end

    task automatic set_noise(input bit on);
        noise_on = on;
    endtask

    //--------------------------------------------------------------------------
    // Trim code
    //--------------------------------------------------------------------------
    always @(trim) if (loaded) begin
        advance();
        code = (^trim === 1'bx) ? CODES - 1 : int'(trim);
        vcm_rail = vcm_code[code];
    end

    //--------------------------------------------------------------------------
    // Bias lag
    //--------------------------------------------------------------------------
    // With the optional key trim_lag (s) the class-A current of each rail
    // follows a trim change with that time constant. Without the key it
    // follows the code at once, as it always did.
    real lag_tau    = 0.0;
    real lag_start  = 0.0;
    real lag_from_p = 0.0;
    real lag_from_n = 0.0;
    int  lag_code   = CODES - 1;

    task automatic read_lag(input string path);
        int    file, count;
        string line, name;
        real   number;
        lag_tau = 0.0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tsar_model: cannot open parameter file %s", path);
        while ($fgets(line, file)) begin
            name  = "";
            count = $sscanf(line, "%s %f", name, number);
            if (name == "trim_lag") begin
                if (count != 2 || number < 0.0)
                    $fatal(1, "tsar_model: trim_lag in %s must be a number of at least 0", path);
                lag_tau = number;
            end
        end
        $fclose(file);
        lag_code   = code;
        lag_from_p = islew_p[code];
        lag_from_n = islew_n[code];
        lag_start  = now();
    endtask

    // current of one rail at time t (s)
    function automatic real lagged(input bit positive, input real t);
        real target, from;
        target = positive ? islew_p[lag_code] : islew_n[lag_code];
        from   = positive ? lag_from_p : lag_from_n;
        if (t <= lag_start) return from;
        return target + (from - target) * $exp(-(t - lag_start) / lag_tau);
    endfunction

    // mean current of one rail from t0 to t1, for advance()
    function automatic real class_a(input bit positive, input real t0, input real t1);
        real target, from, a, b, held;
        if (lag_tau <= 0.0) return positive ? islew_p[code] : islew_n[code];
        if (t1 <= t0) return lagged(positive, t1);
        target = positive ? islew_p[lag_code] : islew_n[lag_code];
        from   = positive ? lag_from_p : lag_from_n;
        held   = (t0 < lag_start) ? ((t1 < lag_start ? t1 : lag_start) - t0) * from : 0.0;
        if (t1 <= lag_start) return from;
        a = (t0 > lag_start) ? t0 - lag_start : 0.0;
        b = t1 - lag_start;
        return (held + target * (b - a)
                + (from - target) * lag_tau * ($exp(-a / lag_tau) - $exp(-b / lag_tau))) / (t1 - t0);
    endfunction

    // The #0 lets the trim block above advance the rails on the current
    // before the change first.
    always @(trim) if (loaded && lag_tau > 0.0) begin
        #0;
        lag_from_p = lagged(1'b1, now());
        lag_from_n = lagged(1'b0, now());
        lag_code   = code;
        lag_start  = now();
    end

    //--------------------------------------------------------------------------
    // Sampling
    //--------------------------------------------------------------------------
    // Leaving tracking freezes the top-plate charge with kT/C noise of the
    // whole side.
    task automatic sampling();
        real sampled_p, sampled_n;
        if (smp === 1'b1 || smp_cal === 1'b1) begin
            tracking = 1'b1;
            on_input = (smp === 1'b1);
        end else if (tracking) begin
            advance();
            sampled_p = track_p() + noise_on * $sqrt(BOLTZMANN * temp_k / total_p()) * gauss(KTC);
            sampled_n = track_n() + noise_on * $sqrt(BOLTZMANN * temp_k / total_n()) * gauss(KTC);
            tracking  = 1'b0;
            q_top_p   = total_p() * sampled_p - bottom_p();
            q_top_n   = total_n() * sampled_n - bottom_n();
            step_p    = 0.0;
            step_n    = 0.0;
        end
    endtask

    always @(smp or smp_cal) if (loaded) sampling();

    //--------------------------------------------------------------------------
    // Switching
    //--------------------------------------------------------------------------
    // The charge that each rail gives is the change in bottom-plate charge
    // of every capacitor that ends on it, at the rail voltages of this
    // instant. The droop then jumps by q/Cdec.
    task automatic switching();
        int  old_p[UNITS], old_n[UNITS];
        real before_p, before_n, after_p, after_n;
        real charge_p, charge_n, moved;
        real voltage[3];
        advance();
        before_p = plate_p();
        before_n = plate_n();

        // both ways at once is a logic fault
        for (int b = 0; b < UNITS - 1; b++) begin
            if (swp[b] === 1'b1 && swn[b] === 1'b1) begin
                conflicts++;
                $display("tsar_model: swp[%0d] and swn[%0d] both high at %t", b, b, $realtime);
            end
        end

        // new levels
        for (int i = 0; i < UNITS; i++) begin
            old_p[i]   = level_p[i];
            old_n[i]   = level_n[i];
            level_p[i] = level_of(1'b1, i);
            level_n[i] = level_of(1'b0, i);
        end
        after_p = plate_p();
        after_n = plate_n();

        // charge given by each rail
        charge_p = 0.0;
        charge_n = 0.0;
        voltage[0] = rail(-1);
        voltage[1] = rail(0);
        voltage[2] = rail(1);
        for (int i = 0; i < UNITS; i++) begin
            if (level_p[i] != 0) begin
                moved = cap_p[i] * ((voltage[level_p[i] + 1] - after_p)
                                  - (voltage[old_p[i] + 1] - before_p))
                      + cbot_p[i] * (voltage[level_p[i] + 1] - voltage[old_p[i] + 1]);
                if (level_p[i] > 0) charge_p += moved;
                else                charge_n -= moved;
            end
            if (level_n[i] != 0) begin
                moved = cap_n[i] * ((voltage[level_n[i] + 1] - after_n)
                                  - (voltage[old_n[i] + 1] - before_n))
                      + cbot_n[i] * (voltage[level_n[i] + 1] - voltage[old_n[i] + 1]);
                if (level_n[i] > 0) charge_p += moved;
                else                charge_n -= moved;
            end
        end
        err_p += charge_p / cdec_p;
        err_n += charge_n / cdec_n;

        // what the bottom-plate switches still owe at a later strobe
        if (!tracking) begin
            step_p      = after_p - before_p;
            step_n      = after_n - before_n;
            switch_time = now();
        end
    endtask

    always @(swp or swn or swh) if (loaded) switching();

    //--------------------------------------------------------------------------
    // Comparator
    //--------------------------------------------------------------------------
    // Every switch is scaled with its bit, so each bottom plate settles with
    // Ron of the MSB switch against the MSB capacitor in series with the rest.
    always @(posedge clkc) if (loaded) begin
        real tau, noise;
        advance();
        tau   = ron_msb * cap_p[8] * (total_p() - cap_p[8]) / total_p();
        top_p = plate_p();
        top_n = plate_n();
        if (!tracking && tau > 0.0) begin
            top_p -= step_p * $exp(-(now() - switch_time) / tau);
            top_n -= step_n * $exp(-(now() - switch_time) / tau);
        end
        noise = noise_on * comp_noise * gauss(STROBE);
        cmp <= (top_p > top_n + offset + noise);
    end

endmodule
