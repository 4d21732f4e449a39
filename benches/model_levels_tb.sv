//------------------------------------------------------------------------------
// model_levels_tb.sv   Code transition levels of the model by bisection
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module model_levels_tb;

    localparam real HALF_PERIOD = 62.5;
    localparam int  CAL_LIMIT   = 1000;
    localparam int  TOP         = 1023;
    // conversions after cal_done whose codes are not used
    localparam int  WARMUP      = 4;

    //--------------------------------------------------------------------------
    // Logic and model
    //--------------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic       smp, smp_cal, clkc, swh, valid, cal_done, cal_flag;
    logic [8:0] swp, swn;
    logic [3:0] trim;
    logic [9:0] data;
    real        vinp, vinn;

    sar_ctrl dut (.*);

    tsar_model model (
        .smp     (smp),
        .smp_cal (smp_cal),
        .clkc    (clkc),
        .swp     (swp),
        .swn     (swn),
        .swh     (swh),
        .trim    (trim),
        .vinp    (vinp),
        .vinn    (vinn),
        .cmp     (cmp)
    );

    always #(HALF_PERIOD) clk = ~clk;

    //--------------------------------------------------------------------------
    // Settings
    //--------------------------------------------------------------------------
    string  out_path;
    real    reach, resolution;
    integer limit;
    integer out_file;

    function automatic real required_real(input string name);
        real number;
        if (!$value$plusargs({name, "=%f"}, number))
            $fatal(1, "model_levels_tb: +%s is required", name);
        return number;
    endfunction

    task automatic drive(input real diff);
        vinp = model.vcm_rail + 0.5 * diff;
        vinn = model.vcm_rail - 0.5 * diff;
    endtask

    //--------------------------------------------------------------------------
    // Brackets
    //--------------------------------------------------------------------------
    // Transition k lies above low[k], which converted below code k, and at or
    // below high[k], which converted to k or above. A SAR code is monotonic
    // in its input for any set of thresholds, so each result narrows every
    // bracket that holds its input.
    real    low [1:TOP];
    real    high[1:TOP];
    integer hits[0:TOP];
    integer next_level = 1;
    integer issued     = 0;
    integer converted  = 0;
    bit     finished   = 1'b0;

    function automatic real choose();
        if (issued < WARMUP)      return 0.0;
        if (issued == WARMUP)     return -reach;
        if (issued == WARMUP + 1) return reach;
        while (next_level <= TOP && high[next_level] - low[next_level] <= resolution)
            next_level++;
        if (next_level > TOP) return 0.0;
        return 0.5 * (low[next_level] + high[next_level]);
    endfunction

    task automatic record(input real diff, input integer code);
        if (diff == -reach && code != 0)
            $fatal(1, "model_levels_tb: %f V converts to %0d, not 0", diff, code);
        if (diff == reach && code != TOP)
            $fatal(1, "model_levels_tb: %f V converts to %0d, not %0d", diff, code, TOP);
        hits[code]++;
        for (int k = 1; k <= TOP; k++) begin
            if (diff > low[k] && diff < high[k]) begin
                if (code >= k) high[k] = diff;
                else           low[k]  = diff;
            end
        end
    endtask

    //--------------------------------------------------------------------------
    // Conversions
    //--------------------------------------------------------------------------
    // Each input is set when tracking starts and queued when it is sampled,
    // and each code is paired with the oldest queued input, so the pairing
    // holds for any latency of data behind the sampling instant. smp rises
    // only for run conversions, but it falls from unknown at reset.
    real sampled[$];
    real input_diff = 0.0;

    always @(posedge smp) begin
        input_diff = choose();
        drive(input_diff);
        issued++;
    end

    always @(negedge smp) if (cal_done === 1'b1) sampled.push_back(input_diff);

    always @(posedge valid) if (!finished) begin
        real diff;
        if (sampled.size() == 0) $fatal(1, "model_levels_tb: a code came with no sampled input");
        diff = sampled.pop_front();
        converted++;
        if (converted > WARMUP) record(diff, data);
        if (converted > limit)
            $fatal(1, "model_levels_tb: levels not resolved after %0d conversions", limit);
        while (next_level <= TOP && high[next_level] - low[next_level] <= resolution)
            next_level++;
        if (next_level > TOP && converted >= WARMUP + 2) finished = 1'b1;
    end

    //--------------------------------------------------------------------------
    // Run
    //--------------------------------------------------------------------------
    integer cycles = 0;

    initial begin
        vinp = 0.9;
        vinn = 0.9;
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_levels_tb: +out is required");
        reach      = required_real("reach");
        resolution = required_real("resolution");
        if (!$value$plusargs("limit=%d", limit)) $fatal(1, "model_levels_tb: +limit is required");
        if (reach <= 0.0 || resolution <= 0.0 || limit < 1)
            $fatal(1, "model_levels_tb: +reach, +resolution and +limit must be positive");
        for (int k = 1; k <= TOP; k++) begin
            low[k]  = -reach;
            high[k] = reach;
        end
        for (int c = 0; c <= TOP; c++) hits[c] = 0;
        #1 drive(0.0);

        // reset
        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        // calibration with the noise of the seed, then a quiet model
        while (cal_done !== 1'b1) begin
            @(posedge clk);
            cycles++;
            if (cycles > CAL_LIMIT)
                $fatal(1, "model_levels_tb: cal_done did not rise within %0d clocks", CAL_LIMIT);
        end
        model.set_noise(1'b0);

        wait (finished);
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "model_levels_tb: cannot write %s", out_path);
        $fdisplay(out_file, "cycles %0d", cycles);
        $fdisplay(out_file, "flag %0d", cal_flag);
        $fdisplay(out_file, "trim %0d", trim);
        $fdisplay(out_file, "conversions %0d", converted);
        for (int k = 1; k <= TOP; k++)
            $fdisplay(out_file, "level %0d %.9e %.9e", k, low[k], high[k]);
        for (int c = 0; c <= TOP; c++)
            $fdisplay(out_file, "hits %0d %0d", c, hits[c]);
        $fclose(out_file);
        $finish;
    end

    // bound on the whole run
    initial begin
        wait (cal_done === 1'b1);
        repeat (24 * (limit + 8)) @(posedge clk);
        $fatal(1, "model_levels_tb: %0d conversions after %0d clocks", converted, 24 * (limit + 8));
    end

endmodule
