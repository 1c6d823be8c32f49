`timescale 1ps/1ps

// Ring period counter, clocked by the divided ring
module ring_counter #(
  parameter int WIDTH = 14
) (
  input  logic           ring_div,
  input  logic           rst_n,
  input  logic           gate,
  output logic [WIDTH:0] count
);

  logic gate_meta, gate_sync, gate_last;
  logic [WIDTH-1:0] value;
  logic overflow;

  always_ff @(posedge ring_div or negedge rst_n) begin
    if (!rst_n) begin
      gate_meta <= 1'b0;
      gate_sync <= 1'b0;
      gate_last <= 1'b0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
      gate_last <= gate_sync;
    end
  end

  // The first edge of a window restarts the count at one, so every edge inside the window
  // is counted and no separate clear is needed.
  always_ff @(posedge ring_div or negedge rst_n) begin
    if (!rst_n) begin
      value    <= '0;
      overflow <= 1'b0;
    end else if (gate_sync && !gate_last) begin
      value    <= 1;
      overflow <= 1'b0;
    end else if (gate_sync) begin
      value <= value + 1'b1;
      if (&value) overflow <= 1'b1;
    end
  end

  assign count = {overflow, value};

endmodule
