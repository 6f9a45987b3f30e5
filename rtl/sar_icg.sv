// Clock gate of sar_ctrl

// The enable latch is transparent while clk is low, so a change of en during the high half can't
// cut or stretch a pulse of gclk. Synthesis maps it to the kit's dlclkp_1.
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
