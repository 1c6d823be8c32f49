# Lock window out of range where high resistors and capacitors meet cold

The window W is the delay of a poly resistor (`res_xhigh_po`, about 7 kohm) into a 1 um MIM capacitor, and the stall threshold follows the same kind of RC. The design relies on the resistor's negative temperature coefficient to offset the capacitor's spread, because at the sign-off corners the slow one is also the hot one. At the crossings the two no longer offset each other (`make crossings`, lock_window bench, schematic):

| Crossing | W early | W late | Stall |
|---|---|---|---|
| `ss_cold` | 61.7 ps | 61.4 ps | not set by a 4 ns pulse |
| `ff_slow_rc` | 45.6 ps | 46.1 ps | 4.12 ns |

The rows allow 25 to 45 ps and 2 to 3.75 ns. High resistance and capacitance at -40 C give the longest RC, so both crossings that pair them miss. A W of 25 to 45 ps is a 1.8 to 1 range, and the product of the resistor's and the capacitor's corners with the resistor's temperature swing spans more than that, so no single RC holds the row at every crossing. W would have to come from a device delay that shortens where the RC lengthens, or be trimmed.

At `ff_hot_low` the detector's runt (`crossing-pfd-hot-runt.md`) leaves the bench without figures. At `ss_fast_rc` the detector gave no edge after 2.7 ns in any of the bench's 14 trials, although a single run of the same deck with the feedback 100 ps early shows full pulses, and the pfd bench at that crossing works. That cause was not found. The window is unchanged.
