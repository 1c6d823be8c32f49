# Corrector's resistor nodes in the operating point at ff

After the receiver and the corrector took low-threshold PMOS devices, two decks failed at ff, 1.89 V and -40 C on their operating point. The phase-step deck of `model_check` printed `Error: 2.28618e+171, 2 out of range for ^ in line b.xdcc.xrdn2.brbody` while ngspice stepped gmin, and the bench fails any run whose log holds an error line (`signoff sim signoff/quad_dll.toml model_check --corner ff`). The start deck found no operating point at all at ff and at `ff_slow_rc`, with Newton, gmin and source stepping failing in turn (`signoff sim benches/crossings.toml start --corner ff,ff_slow_rc`). The loop deck, with its own start, found its operating point at ff and locked.

The failing line is the body expression of the kit's xhigh poly resistor under the corrector's park node. While gmin was stepped, the iterations carried the corrector's resistor nodes far beyond the rails, where that model overflows, as the lock window's delay resistors once did (`window-resistor-operating-point.md`).

The corrector now carries a node set that starts `park`, `ref`, `sum` and `sense_r` at half of vdd, where they rest. A node set only steers the search for the operating point, so the solution is unchanged. With it the phase-step deck runs clean at ff and reads 6.35% against the model (`signoff sim signoff/quad_dll.toml model_check --corner ff`), the start deck finds its operating point at ff, and the corrector bench at tt reads as before.
