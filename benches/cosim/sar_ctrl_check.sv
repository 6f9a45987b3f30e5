// sar_ctrl with its checker, for d_cosim
`timescale 1ns/1ps
module sar_ctrl_check (
  input  logic [10:0]  din,
  output logic [61:31] dout_hi,   // ivlng passes at most 32 bits a port
  output logic [30:0]  dout_lo
);
  logic [61:0] dout;
  logic        host_cs, cal_start;

  // cal_start from the bench's source or from the checker's host
  assign cal_start = din[3] | host_cs;

  sar_ctrl u_sar (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .en       (din[2]),
    .cal_start(cal_start),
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

  sar_ctrl_checker u_check (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .en       (din[2]),
    .cal_start(cal_start),
    .gain     (din[8:4]),
    .cmp      (din[9]),
    .report   (din[10]),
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
    .cmp_en   (dout[58]),
    .push_up  (dout[59]),
    .push_down(dout[60]),
    .host_cs  (host_cs)
  );

  assign dout[61] = cal_start;
  assign dout_hi  = dout[61:31];
  assign dout_lo  = dout[30:0];
endmodule
