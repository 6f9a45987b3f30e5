// sar_icg - latch-based clock gate for sar_ctrl.
//
// Ports: clk (free-running calibration clock), en (gate enable, sampled while clk is low),
//        gclk (gated clock: clk while the enable latched during the low half was 1, else 0).
// The enable is captured by a latch that is transparent while clk is low, so a change of en
// during the high half can't cut or stretch a pulse of gclk.
// In synthesis it is the kit's integrated clock-gate cell sky130_fd_sc_hd__dlclkp_1 (the same
// latch-and-AND function, characterised by the kit), so the flow times it as a clock gate.
module sar_icg (
  input  logic clk,
  input  logic en,
  output logic gclk
);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_dlclkp (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
  logic en_l;
  always_latch begin
    if (!clk) en_l = en;  // transparent in the low half, held in the high half
  end
  assign gclk = clk & en_l;
`endif
endmodule
