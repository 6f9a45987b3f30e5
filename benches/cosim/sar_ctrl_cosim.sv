// sar_ctrl for d_cosim

// ngspice 45's ivlng passes at most 32 bits a port, so the 59-bit output leaves as two ports;
// d_cosim numbers consecutive ports of one direction MSB first, so the instance's list is that of
// one dout[58:0]. Bits: din[0] clk, [1] rst_n, [2] en, [3] cal_start, [8:4] gain, [9] cmp;
// dout[0] cal_done, [3:1] s1, [18:4] s2, [19] sh1, [20] sh2, [21] shb, [28:22] tb, [35:29] t2,
// [42:36] t1, [49:43] d1, [56:50] d2, [57] cmp_clk, [58] cmp_en.
`timescale 1ns/1ps
module sar_ctrl_cosim (
  input  logic [9:0]   din,
  output logic [58:29] dout_hi,
  output logic [28:0]  dout_lo
);
  logic [58:0] dout;

  sar_ctrl u_sar (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .en       (din[2]),
    .cal_start(din[3]),
    .gain     (din[8:4]),
    .cmp      (din[9]),
    .cal_done (dout[0]),
    .s1       (dout[3:1]),
    .s2       (dout[18:4]),
    .sh1      (dout[19]),
    .sh2      (dout[20]),
    .shb      (dout[21]),
    .tb       (dout[28:22]),
    .t2       (dout[35:29]),
    .t1       (dout[42:36]),
    .d1       (dout[49:43]),
    .d2       (dout[56:50]),
    .cmp_clk  (dout[57]),
    .cmp_en   (dout[58])
  );

  assign dout_hi = dout[58:29];
  assign dout_lo = dout[28:0];
endmodule
