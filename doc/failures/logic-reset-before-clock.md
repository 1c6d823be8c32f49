# Reset released before the first logic clock edge

A variant of the `cosim_smoke` deck released `rst_n` at 1 ns, before the first rising edge of `clk_logic` at 2.5 ns. Icarus sees no falling edge on `rst_n` when it starts low at time 0, so the asynchronous reset branch never ran, every register stayed unknown and `pfd_release` was never asserted. The flops are reset correctly in silicon, so this is a simulation hazard of the co-simulation rather than of the design. A deck must hold `rst_n` low across at least one rising edge of `clk_logic`, or start it high and pull it low, which gives Icarus the edge (tried with a 0.1 ns high start and release at 1 ns, which then locked normally).

Run: `cosim_smoke` with `rst_n` released at 1 ns, plain ngspice (logic only, no corner).

The register block met the same hazard once `presetn` was tied to `rst_n` in the transistor decks. With `pclk` held low it has no clock edge either, so `cosim_smoke` with `rst_n` low from time 0 left `auto_relock` unknown, and after the stall the sequencer stopped instead of restarting, so the measure of the second preset found no edge. The smoke deck now starts `rst_n` high and pulls it low at 0.5 ns, as the loop deck does.

Run: `cosim_smoke` after the include of the new ports, plain ngspice (logic only, no corner).
