# Enum state from a conditional expression

The first cut of `dll_ctrl` chose the state after the bias wait with `state_next = start_direct ? ACQUIRE : PRESET`. Icarus (`iverilog -g2012`) refused it with "This assignment requires an explicit cast", because it types the result of the conditional operator as a plain vector rather than as the enum. Slang and Yosys accepted the same line. We now pick the next state with an `if`/`else`, which both tools accept without a cast.

Run: compile of `rtl/dll_ctrl.sv` for the `cosim_smoke` deck (logic only, no corner).
