# Loop bench convergence

The `loop` bench steps at most 50 times a cycle and stops 24 cycles after lock detect. A run may differ from an accurate one by at most 0.5 ps of phase error, 0.1 degree of quadrature error and 0.1% of duty. `make convergence` checks this at one point (tt, 800 MHz, 40% input duty, -30 degree preset, schematic) against a reference run of 200 steps a cycle over 200 cycles. Both runs go through `signoff sim` with the bench's own settings otherwise, and `benches/convergence.py` takes the largest difference of each figure over its values (one phase error, four spacings, four duties).

We also ran the chosen step limit over the full 200 cycles (`signoff sim signoff/quad_dll.toml loop --corner tt --at freq_mhz=800 --at duty_in_pct=40 --at phase_error_deg=-30 --at cycles=200 --at after_lock=200`), to tell the two causes apart.

| Run | Phase error | Spacings | Duty | CPU |
|---|---|---|---|---|
| 200 steps a cycle, 200 cycles (reference) | 4.46 ps | -0.65 to +0.30 degrees | 46.81 to 47.11% | 17.6 min |
| 50 steps a cycle, 200 cycles | 5.18 ps | -0.89 to +1.04 degrees | 46.77 to 46.97% | 7.2 min |
| 50 steps a cycle, 24 cycles after lock (the bench) | 4.28 ps | -0.37 to +0.65 degrees | 46.61 to 46.77% | 3.8 min |

| Comparison | Phase error | Spacings | Duty |
|---|---|---|---|
| the bench against the reference | 0.19 ps (within) | 0.67 degree (outside) | 0.34% (outside) |
| step limit alone, 50 against 200 steps over 200 cycles | 0.72 ps (outside) | 0.77 degree (outside) | 0.14% (outside) |
| run length alone, 24 cycles after lock against 200 cycles at 50 steps | 0.91 ps (outside) | 0.61 degree (outside) | 0.22% (outside) |

The bench therefore does not converge to the bar. The step limit moves single spacings by about 0.7 degree (about 2.4 ps of a 312 ps stage), and the shorter run catches the corrector about 0.2% short of its final duty. The phase error agrees within the bar only because the two moves partly cancel. At 100 steps a cycle a run would cost about 1.5 times as much, above the 4 CPU-minutes a run that CI allows, so the bench stays at 50 steps and the miss stays on the open-items list until a cheaper run or a faster-settling corrector closes it. The spacing and duty rows at tt (at most 0.9 degree off and 46.6% at 40% input) are far enough from their limits of 3 degrees and 48% that these moves do not change their verdicts.

The runs were made on eight cores with other runs beside them, so the CPU times are a guide only.
