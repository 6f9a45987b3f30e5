// sar_ctrl_cosim - sar_ctrl flattened to one input vector and one output vector, for ngspice's
// d_cosim with Icarus (simulation="ivlng"); built by `make logic` into
// build/logic/sar_ctrl_cosim.vvp.
//
// Bit order (the d_cosim instance lists each vector MSB first):
//   din[0]=clk, din[1]=rst_n, din[2]=en, din[3]=cal_start, din[8:4]=gain, din[9]=cmp
//   dout[0]=cal_done, dout[3:1]=s1, dout[18:4]=s2, dout[19]=sh1, dout[20]=sh2, dout[21]=shb,
//   dout[28:22]=tb, dout[35:29]=t2, dout[42:36]=t1, dout[49:43]=d1, dout[56:50]=d2,
//   dout[57]=cmp_clk, dout[58]=cmp_en
//
// ngspice 45's ivlng passes at most 32 bits per port (one VPI vector word), so the 59-bit output
// vector leaves as two ports, dout[58:29] then dout[28:0]. d_cosim numbers the bits of
// consecutive ports of one direction consecutively, MSB first, so the instance's output list is
// exactly that of a single dout[58:0]:
//   a1 [din9 din8 ... din0] [dout58 dout57 ... dout1 dout0] sar_ctrl_dut
// The timescale sets Icarus' tick (1 ps) against ngspice's time.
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
