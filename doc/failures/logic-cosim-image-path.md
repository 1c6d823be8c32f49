# Co-simulation image path in an included deck

When the d_cosim block moved from the loop deck into its own include, the first `cosim_smoke` run printed "$root/build/rtl/dll_ctrl.vvp: Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 50/0". Every logic output then stayed low, so nothing was released and no measure found its edge. The bench scripts replace `$ROOT` only in the deck that they compose, and ngspice expands an environment variable in an `.include` path but not in the `sim_args` string of a `.model` line, which it also folds to lower case. A path in braces was read as a parameter expression and stopped the run.

The `rtl` rule of the Makefile now writes `build/rtl/dll_ctrl_model.sp` with the d_cosim model line and this clone's absolute path to the image, and `benches/dll_ctrl_cosim.sp` includes it by a path relative to itself. A clone at a path with capital letters would still fail, because of the case folding.

Runs: `ngspice -b benches/cosim_smoke.sp` (logic only, no corner), then a copy of the tt loop run at 800 MHz, 40% input duty and -30 degrees in a scratch folder (schematic, tt), which locked after 32.0 cycles.
