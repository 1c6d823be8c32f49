`timescale 1ps/1ps

// Behavioural model of the kit's clock gate for simulation only
module sky130_fd_sc_hd__dlclkp (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

  logic enable;

  always_latch begin
    if (!CLK) enable = GATE;
  end

  assign GCLK = CLK & enable;

endmodule
