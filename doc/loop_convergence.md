# Loop bench convergence

The `loop` bench steps at most 50 times a cycle and stops 24 cycles after lock detect. A run may differ from an accurate one by at most 0.5 ps of phase error, 0.1 degree of quadrature error and 0.1% of duty. `make convergence` checks this at one point (tt, 800 MHz, 40% input duty, -30 degree start, schematic) against a reference run of 200 steps a cycle over 200 cycles. Both runs go through `signoff sim` with the bench's own settings otherwise, and `benches/convergence.py` takes the largest difference of each figure over its values (one phase error, four spacings, four duties).

The figures below are from `make convergence` on the version whose corrector settles once before the release, is frozen until lock and then runs one logic cycle in sixteen, with the bench's runs following the logic's events (schematic, both runs with the convergence point's direct start).

| Run | Phase error | Spacings | Duty | CPU |
|---|---|---|---|---|
| 200 steps a cycle, 200 cycles after lock (reference) | 13.97 ps | -0.27 to +0.11 degrees | 37.94 to 39.72% | 13.9 min |
| 50 steps a cycle, 24 cycles after lock (the bench) | 5.47 ps | -0.67 to +0.57 degrees | 46.06 to 46.67% | 2.8 min |

| Comparison | Phase error | Spacings | Duty |
|---|---|---|---|
| the bench against the reference | 8.51 ps (outside) | 0.68 degree (outside) | 8.12% (outside) |

The bench does not converge to the bar, and here the run length, not the step limit, is the main cause. Both runs start and lock alike (start at -28.64 and -28.44 degrees, lock after 32.0 cycles). Over the 200 cycles after lock the outputs' duty falls from about 46% to 38 to 40%, and the phase error grows with the moving reference edge, because the corrector's control keeps drifting while frozen and its slow running after lock does not hold it (see "Output duty low with the corrector frozen through acquisition"). Until the corrector holds its control in the loop, a longer comparison measures that drift rather than the bench's step limit. The previous version's comparison, where the corrector ran through acquisition, moved the phase error by 1.13 ps, the spacings by 0.70 degree and the duty by 0.32%, and the step limit alone moved single spacings by about 0.77 degree, so the spacings stay outside at 50 steps a cycle in any case.

The runs were made on eight cores with other runs beside them, so the CPU times are a guide only.
