//------------------------------------------------------------------------------
// model_tb.sv   sar_ctrl driving the real-number model
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module model_tb;

    localparam real HALF_PERIOD = 62.5;
    localparam int  CAL_LIMIT   = 1000;
    localparam real PI          = 3.14159265358979;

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
    typedef enum {CALIBRATE, RAMP, TONE} mode_t;

    string  mode, out_path;
    mode_t  kind = CALIBRATE;
    real    vstart, vstop, amplitude, frequency;
    integer count;
    integer out_file;
    real    input_diff = 0.0;

    task automatic drive(input real diff);
        input_diff = diff;
        vinp = model.vcm_rail + 0.5 * diff;
        vinn = model.vcm_rail - 0.5 * diff;
    endtask

    function automatic real required_real(input string name);
        real number;
        if (!$value$plusargs({name, "=%f"}, number))
            $fatal(1, "model_tb: +%s is required in mode %s", name, mode);
        return number;
    endfunction

    //--------------------------------------------------------------------------
    // Input of each conversion
    //--------------------------------------------------------------------------
    // A ramp value is set when tracking starts and held through it. A tone is
    // set at every falling clock edge, which is where smp falls, so the model
    // samples it at exactly that instant.
    integer applied = 0;

    always @(posedge smp) if (kind == RAMP) begin
        if (applied < count) begin
            if (count > 1) drive(vstart + (vstop - vstart) * applied / (count - 1));
            else           drive(vstart);
        end
        applied++;
    end

    always @(negedge clk) if (kind == TONE)
        drive(amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9));

    //--------------------------------------------------------------------------
    // Run
    //--------------------------------------------------------------------------
    integer cycles  = 0;
    integer written = 0;

    initial begin
        vinp = 0.9;
        vinn = 0.9;
        if (!$value$plusargs("mode=%s", mode))    $fatal(1, "model_tb: +mode is required");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: +out is required");
        // Icarus mishandles a case statement on a string.
        if (mode == "calibrate") begin
            kind  = CALIBRATE;
            count = 0;
        end else if (mode == "ramp") begin
            kind   = RAMP;
            vstart = required_real("vstart");
            vstop  = required_real("vstop");
            if (!$value$plusargs("count=%d", count)) $fatal(1, "model_tb: +count is required");
        end else if (mode == "tone") begin
            kind      = TONE;
            amplitude = required_real("amplitude");
            frequency = required_real("frequency");
            if (!$value$plusargs("count=%d", count)) $fatal(1, "model_tb: +count is required");
        end else begin
            $fatal(1, "model_tb: unknown mode %s", mode);
        end
        if (count < 0) $fatal(1, "model_tb: +count must not be negative");
        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "model_tb: cannot write %s", out_path);
        #1 drive(0.0);

        // reset
        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        // calibration
        while (cal_done !== 1'b1) begin
            @(posedge clk);
            cycles++;
            if (cycles > CAL_LIMIT)
                $fatal(1, "model_tb: cal_done did not rise within %0d clocks", CAL_LIMIT);
        end
        if (kind == CALIBRATE) begin
            $fdisplay(out_file, "cycles %0d", cycles);
            $fdisplay(out_file, "flag %0d", cal_flag);
            $fdisplay(out_file, "trim %0d", trim);
        end

        // conversions, 16 clocks each
        for (int c = 0; c < count; c++) begin
            @(posedge valid);
            $fdisplay(out_file, "%0d", data);
            written++;
        end
        $fclose(out_file);
        $finish;
    end

    // bound on the whole run
    initial begin
        wait (cal_done === 1'b1);
        repeat (16 * (count + 4)) @(posedge clk);
        $fatal(1, "model_tb: %0d of %0d codes after %0d clocks", written, count, 16 * (count + 4));
    end

endmodule
