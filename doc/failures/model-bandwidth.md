# Loop bandwidth above 50 MHz once the model follows the loop

This one is open. Until this version the model took the pump's current at 100 ps of lead and a first-order loop, and gave 18.9 to 40.9 MHz over the corners, inside the 15 to 50 MHz row. Near lock (5 to 20 ps of lead) the detector and pump give about 1.6 to 1.7 times the charge per ps that they give at 100 ps (at tt, 95 to 106 uA against 58 to 63 uA, `model_pump.sp`), and the line answers a vctrl step over several edges (taps of about 0.23, 0.47, 0.19 and 0.07 at tt, 800 MHz, line alone). With both in the model the loop peaks, and the −3 dB point moves well above the first-order figure.

| Run (`signoff sim signoff/quad_dll.toml model`) | Small-signal a at 600, 700, 800 MHz | Overshoot | Bandwidth |
|---|---|---|---|
| tt, taps of the line without the replica | 0.483, 0.391, 0.341 | 13.7, 10.3, 9.1% | 84.3, 78.5, 77.7 MHz |
| tt, replica and wires on the bias nodes | 0.488, 0.393, 0.343 | 27.0, 21.4, 21.4% | 76.4, 70.9, 70.0 MHz |
| ss | 0.324, 0.265, 0.209 | 13.7, 11.9, 9.9% | 52.6, 50.8, 46.0 MHz |
| ff | 0.604, 0.542, 0.424 | 30.4, 28.6, 22.7% | 92.3, 93.9, 89.0 MHz |

The loop that the transistors show agrees: in the `model_check` run at tt it overshoots a 30 degree step by a third and rings with a period of about 14 cycles (doc/failures/loop-overshoot.md).

The fix is in the pump and the loop capacitor, which belong to the pump's redesign. The model bench prints the window of Icp/C (near lock, over the loop capacitor) that keeps every lock frequency of a corner at or below 5% overshoot and inside 15 to 50 MHz, beside today's value. That window is 0.076 to 0.159 V/ns at tt against 0.279 today, 0.107 to 0.184 at ss against 0.258 and 0.068 to 0.145 at ff against 0.307, so one Icp/C for every corner must lie between 0.107 and 0.145 V/ns, about 0.4 to 0.5 times today's. The row stays pending with its figures until the pump is redesigned.
