# Power over 5 mW on the drawn line

The drawn line's wiring and band banks add load on every stage node, and on its extraction the closed loop at tt, 800 MHz, 40% input and a -30 degree start drew 5.04 mW (`loop`, `power_mw`), over the 5 mW of the power row. On the schematic line it had drawn 4.91 to 4.94 mW.

The `power` bench split the 5.04 mW by block (`doc/power.md`). The line itself draws 1.41 mW and the output buffers with the reference buffer 1.57 mW, of which the 50 fF loads take only about 0.65 mW. The rest of the buffers' share went into their inner stages, sized for a fanout of 2.5. The line bias drew 0.57 mW of static current, the window comparator 0.10 mW and the receiver 0.11 mW.

We cut the buffers' inner stages, the vbn branch of the line bias, the receiver's amplifier and the window comparator's tails. The `loop` bench at the same point then gave 4.77 mW with its quadrature, duty and lock-time figures as before, and the `power` bench 4.79 mW.
