// Kit clock gate under the name the RTL instantiates
module sky130_fd_sc_hd__dlclkp (
  input  CLK,
  input  GATE,
  output GCLK
);

  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));

endmodule
