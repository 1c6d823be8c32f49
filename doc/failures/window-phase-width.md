# Phase window W wider than 35 ps

The lock window bench now drives the window from the detector, with the pump as the detector's load, and bisects the lag until a flag sets. W is the lead of one pulse over the other at the window's inputs for the smallest lag that sets it. The first window, two inverters with 0.3 um channels against two minimum inverters, gave W of 85 ps (early) and 81 ps (late) at tt and 63 and 57 ps at ff. Probing a 63 ps lead at tt showed why. The delayed path took 153 ps and the undelayed one 82 ps, so 71 ps came from the delay itself, and a gate delay scales with the corner. The same probe showed a second fault. The delayed pulse also ended 90 ps after the undelayed one. The arbiter releases its loser when the winner falls, so in that gap the grant node of the delayed edge dipped from 1.8 V to 1.37 V at the end of a pair, a late grant that a slower corner could complete.

The fix makes W an RC product of a poly resistor and a MIM capacitor. The resistor's temperature coefficient is about -2.5e-3 per kelvin, so at ss (125 C) its high corner comes out near nominal and offsets the capacitor's high corner. Each path only delays the rising edge, and the delayed path resets through its own PMOS at once while the undelayed path resets through a weak one. A delayed pulse therefore always ends first. The block node of each arbiter now carries a dummy inverter, so both NAND outputs have the same load.

The attempts on the way, each a `lock_window` bench run on the schematic:

| Attempt | tt (ps) | ss (ps) | ff (ps) | Result |
|---|---|---|---|---|
| Resistor and capacitor only on the delayed path, NMOS driver gated by the pulse | 26 | 50 | 18 | missed, W followed the driver's resistance and the input slope |
| Two-inverter buffer ahead of both paths | 34 / 28 | 35 / 30 | 7 / 2.5 | missed, the buffer swallowed the lagging minimum pulse at ff |
| Equal MIM nodes on both paths, resistor on the delayed one | 30 / 26 | 35 / 33 | 17 / 16 | missed, the lagging pulse was a runt at ss and ff (see the note on the detector's weak outputs) |
| The same with the detector's outputs doubled, resistor 1.03 um long | 36.4 / 36.3 | 43.3 / 43.2 | 26.6 / 26.0 | met |

Figures are early / late where both were read. A 2 um capacitor with a shorter resistor gave 34 / 32 ps at ss and 21 / 21 ps at ff, so the spread from ff to ss is about 1.65 for either size. The fast corner stays closest to its bound.

The final figures come from `signoff sim signoff/quad_dll.toml lock_window --corner tt` (and `ss`, `ff`) on the schematic. The same runs give a stall threshold of 3.05 ns at tt, 3.65 ns at ss and 2.40 ns at ff, which the stall timer sets and this fix did not touch. The loop has not been rerun with the new window.
