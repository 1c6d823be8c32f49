`timescale 1ps/1ps

// Asynchronous assertion, synchronous release
module reset_synchroniser (
  input  logic clk,
  input  logic rst_n,
  output logic out_n
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta  <= 1'b0;
      out_n <= 1'b0;
    end else begin
      meta  <= 1'b1;
      out_n <= meta;
    end
  end

endmodule
