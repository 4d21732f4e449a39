//------------------------------------------------------------------------------
// logic_reset_tb.sv   Unknown outputs of sar_ctrl around reset
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        cmp = 1'b0;
    logic        smp, smp_cal, clkc, swh, valid, cal_done, cal_flag;
    logic [8:0]  swp, swn;
    logic [3:0]  trim;
    logic [9:0]  data;
    logic [38:0] outputs;
    logic [38:0] unknown = '0;
    integer      samples = 0;

    sar_ctrl dut (.*);

    assign outputs = {smp, smp_cal, clkc, swp, swn, swh, trim, data,
                      valid, cal_done, cal_flag};

    always #62.5 clk = ~clk;

    // comparator toggles off the clock grid
    always #37 cmp = ~cmp;

    // sample every quarter clock
    always #31.25 begin
        for (int i = 0; i < 39; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        samples++;
    end

    initial begin
        rst_n = 1'b0;
        repeat (20) @(posedge clk);
        // through the longest calibration and two conversions
        @(negedge clk) rst_n = 1'b1;
        repeat (300) @(posedge clk);

        for (int i = 0; i < 39; i++)
            if (unknown[i]) $display("unknown output bit %0d", i);
        $display("samples %0d", samples);
        $display("unknown bits %0d", $countones(unknown));
        $display("reset test done");
        $finish;
    end

endmodule
