# Receiver with a narrower nmos side

With low-threshold pmos in the receiver's pair and tail, its output stayed high for 54 to 61% of the cycle at tt, ss and `ss_cold` (clock_rx bench, 50% input), because the amplifier's output rises more slowly than it falls. We first tried to balance the two halves by narrowing the nmos side, which would also have saved power. The attempt below was a scratch run of the clock_rx and dcc benches (schematic).

The receiver had the nmos pair at w=1 and its tail at w=2, the low-threshold pmos pair at w=2 and its tail at w=4 (l=0.35), an output inverter of 1.5 um a side and an input offset of about 12 mV. On its own bench it looked good:

| Corner | 0.4 V peak-to-peak | 0.8 V | 1.2 V |
|---|---|---|---|
| tt | 46.98% | 51.86% | 51.90% |
| ss | 47.09% | 52.49% | 52.84% |
| ff | 46.79% | 50.47% | 50.82% |
| `ss_cold` | 51.34% | 54.68% | 55.35% |

In the corrector bench at 0.4 V peak-to-peak it no longer followed the input's duty. At ss the receiver gave 42.6, 44.3 and 44.1% for 40, 50 and 60% input, and with 50% input ck_in's duty moved by 15.95% over the freeze (`freeze_drift_pct`, row 0.5%). The narrower pair had cut the amplifier's gain-bandwidth (delay 282 ps against 221 ps at tt and 0.4 V), so at small swings its output was a filtered copy of the input. The nmos side was kept at its former widths (pair w=2, tail w=4), which reads 49.1, 53.2 and 57.1% at ss in the same bench with the corrector of this version and at most 0.04% over the freeze, for about 20 uW more at tt on the receiver's bench.
