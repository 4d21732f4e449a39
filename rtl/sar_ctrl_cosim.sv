//------------------------------------------------------------------------------
// sar_ctrl_cosim.sv   Vector-port wrapper of sar_ctrl for d_cosim
//------------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim lists each vector most significant bit first and the ports in the
// order below. The Icarus shim of d_cosim passes at most 32 bits a port, so
// the outputs are split into the tsar_core controls and the status word.
//
//   node   port              signal
//   1      in_bits[2]        clk
//   2      in_bits[1]        rst_n
//   3      in_bits[0]        cmp
//
//   node   port              signal
//   1      ctrl_bits[25]     smp
//   2      ctrl_bits[24]     smp_cal
//   3      ctrl_bits[23]     clkc
//   4-12   ctrl_bits[22:14]  swp[8] .. swp[0]
//   13-21  ctrl_bits[13:5]   swn[8] .. swn[0]
//   22     ctrl_bits[4]      swh
//   23-26  ctrl_bits[3:0]    trim[3] .. trim[0]
//   27-36  status_bits[12:3] data[9] .. data[0]
//   37     status_bits[2]    valid
//   38     status_bits[1]    cal_done
//   39     status_bits[0]    cal_flag
module sar_ctrl_cosim (
    input  logic [2:0]  in_bits,
    output logic [25:0] ctrl_bits,
    output logic [12:0] status_bits
);

    logic       smp, smp_cal, clkc, swh, valid, cal_done, cal_flag;
    logic [8:0] swp, swn;
    logic [3:0] trim;
    logic [9:0] data;

    sar_ctrl core (
        .clk      (in_bits[2]),
        .rst_n    (in_bits[1]),
        .cmp      (in_bits[0]),
        .smp      (smp),
        .smp_cal  (smp_cal),
        .clkc     (clkc),
        .swp      (swp),
        .swn      (swn),
        .swh      (swh),
        .trim     (trim),
        .data     (data),
        .valid    (valid),
        .cal_done (cal_done),
        .cal_flag (cal_flag)
    );

    assign ctrl_bits   = {smp, smp_cal, clkc, swp, swn, swh, trim};
    assign status_bits = {data, valid, cal_done, cal_flag};

endmodule
