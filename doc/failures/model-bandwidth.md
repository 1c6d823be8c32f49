# Loop bandwidth above 50 MHz once the model follows the loop

This one is open. Until this version the model took the pump's current at 100 ps of lead and a first-order loop, and gave 18.9 to 40.9 MHz over the corners, inside the 15 to 50 MHz row. Near lock (5 to 20 ps of lead) the detector and pump give about 1.6 to 1.7 times the charge per ps that they give at 100 ps (at tt, 95 to 106 uA against 58 to 63 uA, `model_pump.sp`), and the line answers a vctrl step over several edges (taps of about 0.23, 0.47, 0.19 and 0.07 at tt, 800 MHz, line alone). With both in the model the loop peaks, and the −3 dB point moves well above the first-order figure.

| Run | Corner | Small-signal a at 600, 700, 800 MHz | Overshoot | Bandwidth |
|---|---|---|---|---|
| `signoff sim signoff/quad_dll.toml model --corner tt`, taps of the line without the replica | tt | 0.483, 0.391, 0.341 | 13.7, 10.3, 9.1% | 84.3, 78.5, 77.7 MHz |

The loop that the transistors show agrees: in the `model_check` run at tt it overshoots a 30 degree step by a third and rings with a period of about 14 cycles (doc/failures/loop-overshoot.md).

The fix is in the pump and the loop capacitor, which belong to the pump's redesign. The model bench prints the window of Icp/C (near lock, over the loop capacitor) that keeps every lock frequency of a corner at or below 5% overshoot and inside 15 to 50 MHz, beside today's value. At tt that window is 0.081 to 0.189 V/ns against 0.277 V/ns today, so Icp/C must come down to between about 0.3 and 0.7 times its present value. The row stays pending with its figures until the pump is redesigned.
