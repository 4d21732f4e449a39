//------------------------------------------------------------------------------
// sar_ctrl_tb.sv   Self-checking testbench of sar_ctrl
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module sar_ctrl_tb;

    //--------------------------------------------------------------------------
    // Device under test
    //--------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic       smp, smp_cal, clkc, swh, valid, cal_done, cal_flag;
    logic [8:0] swp, swn;
    logic [3:0] trim;
    logic [9:0] data;

    sar_ctrl dut (.*);

    always #62.5 clk = ~clk;

    //--------------------------------------------------------------------------
    // Converter stand-in
    //--------------------------------------------------------------------------
    // Differential input, offset and noise are in LSB. settle_lsb[code] is the
    // reference error on the residue 62.5 ns after a large bit (8, 7 or 6) has
    // switched, and it decays with tau_ns. It pulls toward deciding 1, like a
    // sagging vrefp and a rising vrefn at the fourth decision.
    real    vin         = 0.0;
    real    offset_lsb  = 0.0;
    real    noise_lsb   = 0.1;
    real    tau_ns      = 25.0;
    real    settle_lsb [16];
    integer seed        = 17;

    real    sampled_input = 0.0;
    real    dac_sampled   = 0.0;
    real    t_large       = 0.0;
    logic   large_moved   = 1'b0;
    logic   cal_sample    = 1'b0;
    logic   first_strobe  = 1'b0;
    real    internal_input = 0.0;

    // error at the fourth decision of the first placement trial
    integer conversions   = 0;
    integer strobes       = 0;
    real    place_error   = 0.0;

    function automatic real dac_level();
        real level;
        level = swh ? 0.5 : 0.0;
        for (int b = 0; b < 9; b++) begin
            if (swp[b]) level += 2.0 ** b;
            if (swn[b]) level -= 2.0 ** b;
        end
        return level;
    endfunction

    always @(negedge smp) begin
        sampled_input = vin;
        dac_sampled   = dac_level();
        large_moved   = 1'b0;
        cal_sample    = 1'b0;
        first_strobe  = 1'b1;
        conversions++;
        strobes       = 0;
    end

    always @(negedge smp_cal) begin
        sampled_input = 0.0;
        dac_sampled   = dac_level();
        large_moved   = 1'b0;
        cal_sample    = 1'b1;
        first_strobe  = 1'b1;
        conversions++;
        strobes       = 0;
    end

    always @(negedge rst_n) conversions = 0;

    always @(posedge swp[8] or posedge swp[7] or posedge swp[6] or
             posedge swn[8] or posedge swn[7] or posedge swn[6]) begin
        if (!smp && !smp_cal) begin
            t_large     = $realtime;
            large_moved = 1'b1;
        end
    end

    always @(posedge clkc) begin
        real residue, error;
        error = 0.0;
        if (large_moved)
            error = settle_lsb[trim] * $exp(-($realtime - t_large - 62.5) / tau_ns);
        residue = sampled_input + dac_level() - dac_sampled - offset_lsb + error
                + noise_lsb * $dist_normal(seed, 0, 1000) / 1000.0;
        if (first_strobe && cal_sample) internal_input = dac_level() - dac_sampled;
        if (cal_sample && conversions == 1 && strobes == 3) place_error = error;
        first_strobe = 1'b0;
        strobes++;
        #5 cmp = (residue > 0.0);
    end

    //--------------------------------------------------------------------------
    // Idle bottom plates
    //--------------------------------------------------------------------------
    integer idle_errors = 0;

    always @(posedge smp) begin
        #1;
        if (swp !== 9'd0 || swn !== 9'd0 || swh !== 1'b0) idle_errors++;
    end

    //--------------------------------------------------------------------------
    // Checks
    //--------------------------------------------------------------------------
    integer passed = 0;
    integer failed = 0;

    task automatic check(input string name, input logic ok);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    task automatic set_law(input real low, input real high, input integer first_good,
                           input real tau);
        for (int c = 0; c < 16; c++) settle_lsb[c] = (c < first_good) ? low : high;
        tau_ns = tau;
    endtask

    // reset, calibrate and check the outcome
    task automatic calibrate(input string name, input real offset,
                             input integer expect_trim, input logic expect_flag,
                             input logic check_placement);
        integer cycles;
        real threshold, distance;
        offset_lsb = offset;
        vin        = 0.0;
        rst_n      = 1'b0;
        repeat (3) @(posedge clk);
        check({name, ": trim 15 in reset"}, trim == 4'd15 && !smp && !smp_cal && !cal_done);
        @(negedge clk) rst_n = 1'b1;

        cycles = 0;
        while (!cal_done && cycles < 400) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        threshold = 64.0 + offset - place_error;
        distance  = threshold - internal_input;
        $display("%s: cal_done after %0d clocks, trim %0d, flag %0b, input %.1f LSB, %.2f LSB below threshold",
                 name, cycles, trim, cal_flag, internal_input, distance);
        check({name, ": cal_done within 256 clocks"}, cal_done && cycles <= 256);
        check({name, ": chosen code"}, trim == expect_trim);
        check({name, ": flag"}, cal_flag == expect_flag);
        if (check_placement)
            check({name, ": placement 1.5 to 2 LSB below threshold"},
                  distance >= 1.25 && distance <= 2.25);
    endtask

    // convert one input and compare with the ideal code
    task automatic convert(input real value, input integer expect_code);
        vin = value;
        @(posedge valid);
        @(posedge valid);
        #1;
        $display("convert %8.2f LSB: code %4d, expected %4d", value, data, expect_code);
        check($sformatf("code of %.2f LSB", value), data == expect_code);
    endtask

    function automatic integer ideal_code(input real value);
        real shifted;
        shifted = $floor(value - offset_lsb) + 512.0;
        if (shifted < 0.0)    return 0;
        if (shifted > 1023.0) return 1023;
        return integer'(shifted);
    endfunction

    //--------------------------------------------------------------------------
    // Cases
    //--------------------------------------------------------------------------
    initial begin
        // four sigma of a 2 mV offset is 5.12 LSB
        set_law(4.0, 0.3, 6, 25.0);
        calibrate("sharp law, no offset", 0.0, 7, 1'b0, 1'b1);

        convert(   0.30, ideal_code(   0.30));
        convert(  -0.30, ideal_code(  -0.30));
        convert( 100.70, ideal_code( 100.70));
        convert(-200.20, ideal_code(-200.20));
        convert( 510.60, ideal_code( 510.60));
        convert( 600.00, 1023);
        convert(-600.00, 0);
        convert(-511.50, 0);

        calibrate("sharp law, offset +4 sigma", 5.12, 7, 1'b0, 1'b1);
        convert( 40.40, ideal_code(40.40));
        calibrate("sharp law, offset -4 sigma", -5.12, 7, 1'b0, 1'b1);
        convert( 40.40, ideal_code(40.40));

        // An error of 2.5 LSB at the fourth decision must fail and one of
        // 1.0 LSB must pass, so a residue placed too far from or too close to
        // the threshold picks the wrong code.
        settle_lsb = '{3.0, 3.0, 3.0, 3.0, 2.5, 1.0, 0.3, 0.3,
                       0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3};
        tau_ns     = 25.0;
        calibrate("graded law, no offset", 0.0, 6, 1'b0, 1'b1);
        calibrate("graded law, offset +4 sigma", 5.12, 6, 1'b0, 1'b1);
        calibrate("graded law, offset -4 sigma", -5.12, 6, 1'b0, 1'b1);

        // every code settles
        set_law(0.2, 0.2, 0, 25.0);
        calibrate("settled at every code", 0.0, 1, 1'b0, 1'b1);

        // A reference that settles at twice the bit time only. The trials
        // must place the input below the settled threshold, or the normal
        // conversions decide right and every code passes.
        set_law(3.0, 3.0, 0, 25.0);
        calibrate("settled at double bit time only", 0.0, 15, 1'b1, 1'b1);

        // a reference that never settles within a bit cycle
        set_law(10.0, 10.0, 0, 1000.0);
        calibrate("no code passes", 0.0, 15, 1'b1, 1'b0);

        check("bottom plates at vcm when tracking starts", idle_errors == 0);

        // $finish_and_return is the Icarus task that sets the exit status
        // without printing after the summary line.
        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
