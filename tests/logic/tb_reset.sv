// sar_ctrl reset test

// Registers have no initial values, so every output bit must become known through the
// asynchronous reset alone. The last line is unknown_outputs = N.
`timescale 1ns/1ps
module tb_reset;
  localparam real TCLK = 200.0;

  // every input unknown at power-up, then driven with rst_n low
  logic        clk = 1'bx, rst_n = 1'bx, en = 1'bx, cal_start = 1'bx;
  logic [4:0]  gain = 5'bx;
  logic        cmp = 1'bx;
  logic        cal_done, sh1, sh2, shb, cmp_clk, cmp_en;
  logic [2:0]  s1;
  logic [14:0] s2;
  logic [6:0]  tb, t2, t1, d1, d2;

  sar_ctrl dut (
    .clk, .rst_n, .en, .cal_start, .gain, .cmp,
    .cal_done, .s1, .s2, .sh1, .sh2, .shb, .tb, .t2, .t1, .d1, .d2, .cmp_clk, .cmp_en
  );

  logic clk_run = 1'b0;
  always #(TCLK / 2.0) if (clk_run) clk = ~clk;

  // comparator stand-in: alternate answers, so the searches move
  always @(posedge cmp_clk) cmp <= #20 ~cmp;

  logic [58:0] outs, seen_unknown = '0;
  assign outs = {cmp_en, cmp_clk, d2, d1, t1, t2, tb, shb, sh2, sh1, s2, s1, cal_done};
  int checks = 0;

  task automatic check(input string when);
    for (int i = 0; i < 59; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        if (!seen_unknown[i]) $display("unknown output bit %0d %s (value %b)", i, when, outs[i]);
        seen_unknown[i] = 1'b1;
      end
    checks++;
  endtask

  // after the first check, every output change is checked too
  logic armed_mon = 1'b0;
  always @(outs) if (armed_mon) #0 check("on a change");

  initial begin
    #0.5;
    rst_n = 1'b0;                                        // reset asserted (an edge from x)
    clk = 1'b0; en = 1'b0; cal_start = 1'b0; gain = 5'd17; cmp = 1'b0;
    #10 check("in reset, before any clock");
    armed_mon = 1'b1;
    clk_run = 1'b1;
    repeat (5) @(posedge clk);
    #10 check("in reset, clock running");
    rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #10 check("after release");
    en = 1'b1;
    repeat (5) @(posedge clk);
    #10 check("en high");
    cal_start = 1'b1;
    repeat (60) @(posedge clk);
    #10 check("in a calibration");
    wait (cal_done === 1'b1);
    repeat (5) @(posedge clk);
    #10 check("after a calibration");
    @(posedge clk) #1 cal_start = 1'b0;
    @(posedge clk) #1 cal_start = 1'b1;
    repeat (60) @(posedge clk);
    #10 check("in a calibration after a one-clock gap");
    en = 1'b0;
    repeat (5) @(posedge clk);
    #10 check("en low in a calibration, cal_start held");
    en = 1'b1;
    wait (cal_done === 1'b1);
    repeat (5) @(posedge clk);
    #10 check("after the calibration ran again");
    for (int g = 0; g < 32; g++) begin
      gain = g[4:0];
      #10 check("gain sweep");
    end
    en = 1'b0;
    cal_start = 1'b0;
    repeat (5) @(posedge clk);
    #10 check("en low");
    rst_n = 1'b0;
    #10 check("reset again");
    $display("%0d checks", checks);
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $finish;
  end

  initial begin
    #1ms;
    $display("time-out");
    $display("unknown_outputs = 59");
    $finish;
  end
endmodule
