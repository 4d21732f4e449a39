//------------------------------------------------------------------------------
// logic_tb.sv   Self-checking testbench of sar_ctrl around the model
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_tb;

    localparam real HALF_PERIOD = 62.5;
    localparam int  CAL_LIMIT   = 1000;
    localparam int  CAL_BUDGET  = 256;
    // fourth-decision error below which a code settles, as in the sweep
    localparam real MARGIN_LSB  = 1.5;
    localparam real HOLD        = 10000.0;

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
    real        vinp = 0.8, vinn = 0.8;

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
    // Transition probe
    //--------------------------------------------------------------------------
    // A second model instance, driven directly, runs the critical transition
    // at each code and gives the error at the fourth decision.
    logic       probe_smp = 1'b0, probe_cal = 1'b1, probe_clkc = 1'b0, probe_swh = 1'b0;
    logic [8:0] probe_swp = 9'd0, probe_swn = 9'd0;
    logic [3:0] probe_trim = 4'd15;
    logic       probe_cmp;
    real        probe_vinp = 0.8, probe_vinn = 0.8;

    tsar_model probe (
        .smp     (probe_smp),
        .smp_cal (probe_cal),
        .clkc    (probe_clkc),
        .swp     (probe_swp),
        .swn     (probe_swn),
        .swh     (probe_swh),
        .trim    (probe_trim),
        .vinp    (probe_vinp),
        .vinn    (probe_vinn),
        .cmp     (probe_cmp)
    );

    task automatic probe_strobe(output real diff);
        probe_clkc = 1'b1;
        #0.1 diff = probe.top_p - probe.top_n;
        #0.9 probe_clkc = 1'b0;
    endtask

    // Path 10 switches swn8, swp7, swp6 and path 01 the reverse, with the
    // strobes of decisions 1 to 4 of a conversion and each switching at the
    // falling edge after its strobe.
    real strobe_clocks[4] = '{0.0, 2.0, 4.0, 5.0};

    task automatic transition_error(input int code, input bit path_10, output real error);
        real diff, settled, lsb, first;
        probe_trim = 4'(code);
        probe_swp  = 9'd0;
        probe_swn  = 9'd0;
        probe_cal  = 1'b1;
        #(HOLD);
        probe_cal = 1'b0;
        first = $realtime + 3.0 * HALF_PERIOD;
        for (int k = 0; k < 4; k++) begin
            #(first + 2.0 * HALF_PERIOD * strobe_clocks[k] - $realtime) probe_strobe(diff);
            if (k < 3) begin
                #(first + 2.0 * HALF_PERIOD * strobe_clocks[k] + HALF_PERIOD - $realtime);
                if (path_10 == (k == 0)) probe_swn[8 - k] = 1'b1;
                else                     probe_swp[8 - k] = 1'b1;
            end
        end
        #(HOLD) probe_strobe(settled);
        lsb   = 2.0 * (probe.vrefp_code[code] - probe.vrefn_code[code]) / 1024.0;
        error = (diff - settled) / lsb;
    endtask

    // lowest code whose worse path settles, 16 when none does
    task automatic lowest_settling(output int lowest);
        real error_10, error_01;
        lowest = 16;
        for (int c = 15; c >= 0; c--) begin
            transition_error(c, 1'b1, error_10);
            transition_error(c, 1'b0, error_01);
            $display("  code %2d: fourth-decision error %6.2f LSB (path 10), %6.2f LSB (path 01)",
                     c, error_10, error_01);
            if (error_10 < MARGIN_LSB && -error_10 < MARGIN_LSB &&
                error_01 < MARGIN_LSB && -error_01 < MARGIN_LSB) lowest = c;
        end
    endtask

    //--------------------------------------------------------------------------
    // Search trace
    //--------------------------------------------------------------------------
    // The placement and the codes of every search step are read from inside
    // sar_ctrl, during the calibration cases only.
    bit trace = 1'b0;

    always @(posedge clk) if (trace && dut.reset_n) begin
        if (dut.mode == dut.PLACE && dut.closing && dut.place_lo == dut.place_hi)
            $display("  placement: threshold %.1f LSB, internal input %.1f LSB",
                     (dut.PLACE_BASE + dut.place_lo) / 2.0, dut.cal_input / 2.0);
        if (dut.mode == dut.SLOW && dut.final_decision)
            $display("  search code %2d: normal %4d, slow %4d, %s",
                     dut.trim, dut.code_normal, dut.result, dut.code_passes ? "pass" : "fail");
    end

    //--------------------------------------------------------------------------
    // Checks
    //--------------------------------------------------------------------------
    integer failures = 0;
    integer checks   = 0;

    task automatic check(input string name, input bit ok);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    string cases = "tests/cases";

    task automatic use_set(input string name);
        string path;
        path = {cases, "/model_", name, ".params"};
        model.restart(path);
        probe.restart(path);
    endtask

    task automatic drive(input real diff);
        vinp = model.vcm_rail + 0.5 * diff;
        vinn = model.vcm_rail - 0.5 * diff;
    endtask

    function automatic bit at_reset_values();
        return smp === 1'b0 && smp_cal === 1'b0 && clkc === 1'b0 && swp === 9'd0 &&
               swn === 9'd0 && swh === 1'b0 && trim === 4'd15 && data === 10'd0 &&
               valid === 1'b0 && cal_done === 1'b0 && cal_flag === 1'b0;
    endfunction

    // hold reset for a few clocks and release it on a falling edge
    task automatic reset_pulse(input string name);
        @(negedge clk) rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 check({name, ": outputs at reset values"}, at_reset_values());
        @(negedge clk) rst_n = 1'b1;
    endtask

    // clocks from reset release to cal_done, bounded by CAL_LIMIT
    task automatic wait_calibration(output int cycles);
        cycles = 0;
        while (cal_done !== 1'b1 && cycles <= CAL_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        #1;
    endtask

    // With exact clear, any code at or above the expected one is accepted,
    // so only a false pass fails.
    task automatic calibration_case(input string name, input bit exact = 1'b1);
        int cycles, lowest, expected;
        bit expected_flag;
        use_set(name);
        $display("calibration, %s rails", name);
        lowest_settling(lowest);
        expected_flag = (lowest > 15);
        expected      = (lowest >= 15) ? 15 : lowest + 1;
        drive(0.0);
        reset_pulse({"calibration ", name});
        trace = 1'b1;
        wait_calibration(cycles);
        trace = 1'b0;
        $display("  lowest settling code %0d, cal_done after %0d clocks, trim %0d, flag %0b",
                 lowest, cycles, trim, cal_flag);
        check({"calibration ", name, ": done within 256 clocks"}, cal_done === 1'b1 && cycles <= CAL_BUDGET);
        check({"calibration ", name, ": flag"}, cal_flag === expected_flag);
        if (exact) check({"calibration ", name, ": chosen code"}, trim === 4'(expected));
        else       check({"calibration ", name, ": no false pass"}, trim >= 4'(expected));
    endtask

    // convert one input on the second conversion after it is applied
    task automatic convert(input real diff, output int code);
        drive(diff);
        @(posedge valid);
        @(posedge valid);
        #1 code = data;
    endtask

    function automatic int ideal_code(input real diff);
        real lsb, value;
        lsb   = 2.0 * (model.vrefp_code[trim] - model.vrefn_code[trim]) / 1024.0;
        value = $floor(diff / lsb) + 512.0;
        if (value < 0.0)    return 0;
        if (value > 1023.0) return 1023;
        return int'(value);
    endfunction

    //--------------------------------------------------------------------------
    // Cases
    //--------------------------------------------------------------------------
    initial begin
        string vcd;
        int    cycles, code;
        real   inputs[6];
        void'($value$plusargs("cases=%s", cases));
        if ($value$plusargs("vcd=%s", vcd)) begin
            $dumpfile(vcd);
            $dumpvars(0, logic_tb.dut);
        end

        // calibration at three rail speeds, and rails that never settle
        calibration_case("typical");
        calibration_case("slow");
        calibration_case("fast");
        calibration_case("stuck");

        // Rails that slew at every code. Below code 15 both conversions read
        // the fourth decision wrong and agree, so only the slow code's
        // distance from the settled code fails them, and the flag must rise.
        calibration_case("slewing");

        // Typical rails whose class-A current follows each trim change with
        // a lag of 1 us and of 2 us, longer than the 4.5 clocks before the
        // next normal conversion switches its MSB. A code reached from a
        // higher one then converts on more current than its own. The right
        // outcome is no false pass: the chosen code is at least the lowest
        // settling code of the steady rails plus one, with the flag clear. A
        // higher code is accepted, because a code reached from below converts
        // on less current and may fail although it settles when steady.
        calibration_case("lagging", 1'b0);
        calibration_case("lagging_long", 1'b0);

        // reset during calibration
        use_set("typical");
        drive(0.0);
        reset_pulse("reset before calibration");
        repeat (100) @(posedge clk);
        check("reset during calibration: calibration still running", cal_done === 1'b0);
        reset_pulse("reset during calibration");
        wait_calibration(cycles);
        check("reset during calibration: calibration restarts and completes",
              cal_done === 1'b1 && cycles <= CAL_BUDGET && cal_flag === 1'b0);

        // reset during a conversion
        @(posedge valid);
        repeat (5) @(posedge clk);
        reset_pulse("reset during conversion");
        wait_calibration(cycles);
        check("reset during conversion: calibration restarts and completes",
              cal_done === 1'b1 && cycles <= CAL_BUDGET && cal_flag === 1'b0);

        // codes on the clean set, noise zero
        use_set("clean");
        drive(0.0);
        reset_pulse("clean set");
        wait_calibration(cycles);
        check("clean set: calibrated", cal_done === 1'b1 && cal_flag === 1'b0);

        convert( 1.0, code);
        check("over-range positive gives 1023", code == 1023);
        convert(-1.0, code);
        check("over-range negative gives 0", code == 0);

        inputs = '{-0.75039, -0.31289, -0.00078, 0.00078, 0.25078, 0.79961};
        foreach (inputs[i]) begin
            convert(inputs[i], code);
            $display("  input %8.5f V: code %4d, ideal %4d", inputs[i], code, ideal_code(inputs[i]));
            check($sformatf("DC input %.5f V within 1 LSB", inputs[i]),
                  code - ideal_code(inputs[i]) <= 1 && ideal_code(inputs[i]) - code <= 1);
        end

        check("no bit switched both ways", model.conflicts == 0);

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // bound on the whole run
    initial begin
        #(2.0 * HALF_PERIOD * 40000.0);
        $display("FAIL run did not finish within 40000 clocks");
        $fatal(1, "logic_tb: time bound reached");
    end

endmodule
