# Loop bench convergence

The `loop` bench steps at most 50 times a cycle and stops 24 cycles after lock detect. A run may differ from an accurate one by at most 0.5 ps of phase error, 0.1 degree of quadrature error and 0.1% of duty. `make convergence` checks this at one point (tt, 800 MHz, 40% input duty, -30 degree start, schematic) against a reference run of 200 steps a cycle over 200 cycles. Both runs go through `signoff sim` with the bench's own settings otherwise, and `benches/convergence.py` takes the largest difference of each figure over its values (one phase error, four spacings, four duties).

The figures below are from `make convergence` on the version with the rebuilt corrector, pump and band set.

| Run | Phase error | Spacings | Duty | CPU |
|---|---|---|---|---|
| 200 steps a cycle, 200 cycles (reference) | 8.46 ps | -0.18 to +0.28 degrees | 49.81 to 49.96% | 17.9 min |
| 50 steps a cycle, 24 cycles after lock (the bench) | 9.59 ps | -0.76 to +0.58 degrees | 49.99 to 50.21% | 3.1 min |

| Comparison | Phase error | Spacings | Duty |
|---|---|---|---|
| the bench against the reference | 1.13 ps (outside) | 0.70 degree (outside) | 0.32% (outside) |

The bench therefore does not converge to the bar. In the first loop we split the causes with a third run, 50 steps a cycle over the full 200 cycles: the step limit alone moved single spacings by about 0.77 degree (about 2.7 ps of a stage) and the phase error by 0.72 ps, and the shorter run moved the duty by 0.22%, because the corrector had not reached its final duty. At 100 steps a cycle a run would cost about 1.5 times as much, above the 4 CPU-minutes a run that CI allows, so the bench stays at 50 steps and the miss stays on the open-items list. The spacing and duty rows at tt are far enough from their limits of 3 degrees and 48 to 52% that these moves do not change their verdicts, but the phase error at tt sits within about 1 ps of its 10 ps limit at some points, where this move does matter.

The runs were made on eight cores with other runs beside them, so the CPU times are a guide only.
