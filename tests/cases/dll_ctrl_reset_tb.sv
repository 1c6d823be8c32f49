`timescale 1ps/1ps

// Reset testbench for dll_ctrl, printing every output once a logic cycle
module dll_ctrl_reset_tb;

  logic clk_logic = 1'b0;
  logic rst_n = 1'b0;
  logic early = 1'b0, late = 1'b0, stall = 1'b0, low = 1'b0, high = 1'b0;
  logic [3:0] start_band = 4'd5;
  logic start_direct;
  logic [3:0] band;
  logic pfd_release, dcc_hold, pump_hold, pump_preset, window_clear, locked, lock_lost;
  int direct, seed;

  dll_ctrl dut (.*);

  always #2500 clk_logic = ~clk_logic;

  // Random flags
  // The flags change on the falling edge, away from the sampling edge, to avoid a race in
  // the simulator.
  always @(negedge clk_logic) begin
    if (rst_n) begin
      early <= ($random(seed) & 7) == 0;
      late  <= ($random(seed) & 7) == 0;
      stall <= ($random(seed) & 63) == 0;
      low   <= ($random(seed) & 15) == 0;
      high  <= ($random(seed) & 15) == 0;
    end
  end

  initial begin
    if (!$value$plusargs("direct=%d", direct)) direct = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    start_direct = direct[0];

    fork
      #12000 rst_n = 1'b1;
    join_none

    repeat (200) begin
      @(negedge clk_logic);
      $display("outputs %b %b %b %b %b %b %b %b", band, pfd_release, dcc_hold, pump_hold,
               pump_preset, window_clear, locked, lock_lost);
    end
    $finish;
  end

endmodule
