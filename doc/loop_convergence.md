# Loop bench convergence

The `loop` bench steps at most 50 times a cycle and stops 24 cycles after lock detect. A run may differ from an accurate one by at most 0.5 ps of phase error, 0.1 degree of quadrature error and 0.1% of duty. `make convergence` checks this at one point (tt, 800 MHz, 40% input duty, -30 degree start, schematic) against a reference run of 200 steps a cycle over 200 cycles. Both runs go through `signoff sim` with the bench's own settings otherwise, and `benches/convergence.py` takes the largest difference of each figure over its values (one phase error, four spacings, four duties).

The figures below are from `make convergence` on the version whose corrector settles once before the release, is frozen until lock and then runs at its own speed, with the line bias from before its thick-oxide branch (extracted line, both runs with the convergence point's direct start).

| Run | Phase error | Spacings | Duty | CPU |
|---|---|---|---|---|
| 200 steps a cycle, 200 cycles after lock (reference) | 3.41 ps | -0.16 to +0.25 degrees | 49.42 to 49.82% | 23.8 min |
| 50 steps a cycle, 24 cycles after lock (the bench) | 5.55 ps | -0.81 to +0.48 degrees | 49.65 to 50.07% | 3.6 min |

| Comparison | Phase error | Spacings | Duty |
|---|---|---|---|
| the bench against the reference | 2.15 ps (outside) | 0.65 degree (outside) | 0.39% (outside) |

The bench still does not converge to the bar. Both runs start and lock alike (start at -28.46 and -28.17 degrees, lock after 32.0 cycles). The phase error differs mostly through the run length: the bench takes its last 20 cycles from 4 to 24 cycles after lock detect, while the corrector's step at lock is still settling, and the reference takes them 180 cycles later. The spacings and the duty differ through the step limit as well, as in the earlier comparisons, where the step limit alone moved single spacings by about 0.77 degree. The previous comparison, on the corrector that ran one logic cycle in sixteen in lock, moved the phase error by 8.51 ps, the spacings by 0.68 degree and the duty by 8.12%, because that corrector's control drifted.

The runs were made on eight cores with other runs beside them, so the CPU times are a guide only.
