# Loop overshoots and rings after the release

With the loop gain raised to about 0.2 to 0.35 a cycle (Icp/C of about 0.18 V/ns), the closed loop no longer settles like a first-order loop. In scratch runs of the `loop` bench at tt, 600 MHz, 50% input duty and a -30 degree start, the phase error after the release went -140, -106, -75, -38, -6, +19, +41, +46, +24, +5, -16, -19 ps and then rang by up to 14 ps with a period of about ten cycles. At 800 MHz and +30 degrees it fell from 108 ps to 0 in five cycles, overshot to -53 ps and crept back over about 20 cycles. The overshoot keeps the error outside the phase window long enough that lock is declared 48 cycles after the release at 800 MHz, against 40, and it leaves hold errors near the 10 ps limit.

The error falls by a nearly constant 30 to 37 ps a cycle while it is large, rather than by a fixed share of itself, so part of the response acts like a slew limit. A first-order loop with one cycle of lag in the line's bias, which the line alone shows (a 20 mV step of vctrl gives 70% of its delay change in the first cycle and 97% by the third), would not overshoot at this gain.

Attempts so far:

1. A 0.5 pF loop capacitor with the first pump and the four-unit line bias (first loop): a 20 ps limit cycle at 600 MHz. The capacitor went back to 1 pF and the gain to about 0.1, which missed the bandwidth row.
2. The pump's own memory removed (doc/failures/pump-loop-memory.md): its servo no longer drags the up current with vctrl, and its dummy node follows vctrl within about a nanosecond. At ss the overshoot fell from -47 to -26 ps with no drift tail. At tt the ringing stayed.
3. A scratch copy with the dummy node driven from vctrl by an ideal source and the servo's gate frozen: the loop still overshot by about 40 ps at tt and 46 ps at ss and rang with a period of 10 to 18 cycles. So the remaining cause is in the path from vctrl through the line to the detector, not in the pump.

The loop runs also show where the lag is. When the loop bench trims its preset before the release, a 28 mV step of the held `vctrl` moved the phase error by about 50 ps over five to six cycles (tt, 800 MHz, 60% input, sign-off trial run), against two to three cycles for the line alone. In the whole IP the replica line's starving devices hang on `vbn` and `vbp` as well, which roughly doubles the capacitance that `line_bias` must drive, while the line-alone bench leaves the replica out. A bias pole of two to three cycles inside a loop that removes a quarter of its error a cycle gives this kind of overshoot. The next step is a run without the replica on those nodes to confirm it, then a faster bias or a separate bias copy for the replica, within the power limit.

The rows that this holds open (`lock_time`, and `lock_typical` and `lock_corners` where the hold error comes near 10 ps) stay in `signoff/pending` with their figures until the path is found.
