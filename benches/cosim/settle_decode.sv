// settle_decode: sar_ctrl's own decode for the settle bench's drive
`timescale 1ns/1ps
module settle_decode;
  localparam real TCLK = 200.0;

  logic        clk = 1'b0, rst_n = 1'b0, en = 1'b0, cal_start = 1'b0, cmp = 1'b0;
  logic [4:0]  gain = 5'd0;
  logic        cal_done, sh1, sh2, shb, cmp_clk, cmp_en;
  logic [2:0]  s1;
  logic [14:0] s2;
  logic [6:0]  tb, t2, t1, d1, d2;

  sar_ctrl dut (
    .clk, .rst_n, .en, .cal_start, .gain, .cmp,
    .cal_done, .s1, .s2, .sh1, .sh2, .shb, .tb, .t2, .t1, .d1, .d2, .cmp_clk, .cmp_en
  );

  always #(TCLK / 2.0) clk = ~clk;

  // comparator stand-in: answers so that each search lands on its target code
  logic [6:0] target [6];
  logic [6:0] code;
  always_comb begin
    case (dut.step)
      3'd0:    code = tb;
      3'd1:    code = t2;
      3'd2:    code = t1;
      3'd3:    code = d1;
      default: code = d2;
    endcase
  end
  always @(posedge cmp_clk) cmp <= dut.POL[dut.step] ^ (code <= target[dut.step]);

  // calibrate to the given codes, then print the pins at every gain code
  task automatic calibrate_and_print(input string part, input int d2_low, input int d2_high);
    for (int k = 0; k < 4; k++) target[k] = 7'd64;
    target[4] = d2_low[6:0];
    target[5] = d2_high[6:0];
    cal_start = 1'b1;
    wait (cal_done === 1'b0);
    wait (cal_done === 1'b1);
    @(negedge clk) cal_start = 1'b0;
    repeat (4) @(negedge clk);
    if ({tb, t2, t1, d1} !== {4{7'd64}} || d2 !== 7'(d2_low))
      $fatal(1, "calibration %s ended at tb %0d t2 %0d t1 %0d d1 %0d d2 %0d", part, tb, t2, t1, d1, d2);
    for (int g = 0; g <= 28; g++) begin
      gain = 5'(g);
      #1;
      $display("decode %s %0d s1=%b s2=%b sh=%b%b%b tb=%b t2=%b t1=%b d1=%b d2=%b cmp=%b%b",
               part, g, s1, s2, sh1, sh2, shb, tb, t2, t1, d1, d2, cmp_clk, cmp_en);
    end
    gain = 5'd0;
  endtask

  initial begin
    #(3 * TCLK) rst_n = 1'b1;
    #(2 * TCLK) en = 1'b1;
    #(2 * TCLK);
    calibrate_and_print("a", 63, 66);
    calibrate_and_print("b", 66, 63);
    $display("decode done");
    $finish;
  end
endmodule
