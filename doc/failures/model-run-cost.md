# Model benches over their CPU share

The `model` bench cost 5.5 to 7.0 CPU-minutes a corner in the sign-off run and `model_check` 11.5 to 12.3, against a share of about 3.5 and 7 in the CI budget. Two cuts kept every figure (`doc/model.md`, run cost). The others below moved a figure by more than a run may move, so they were dropped. Each was compared with the sign-off run's deck on the same inputs at tt, run directly with ngspice on this machine, and the phase step against a rerun of the unchanged deck under the same conditions.

| Attempt | What moved | CPU of the deck |
|---|---|---|
| pump deck with a 20 ps step limit instead of 10 ps | charge per ps of lead near lock 78.0 and 69.9 uA against 106.9 and 99.1 | 42 s against 54 s |
| pump deck with all leads of a point as phases of one transient, vctrl held again at each phase | loop capacitance 0.787 pF against 0.764, charge per ps of lead 2.8% higher | 57 s against 54 s |
| pump deck without the capacitance pump | the pumps share their current reference, so the up to dn ratio at 100 ps moved and with it the static error, by 0.5 ps, and the capacitance would need a deck of its own, whose start costs about 6 s | 43 s against 54 s |
| line step deck settled for 6 periods instead of 10 | overshoot at 800 MHz 3.17% against 2.33%, bandwidth 40.3 against 39.1 MHz | 39 s against 40 s |
| front deck settled for 40 cycles instead of 80 | open-loop error after the source step by up to 3.6 ps, coupled overshoot 3.50% against 3.25% | 56 s against about 80 s |
| phase step deck at 35 steps a cycle | step_error_pct 9.51% against 7.35% | no faster |
| phase step deck with a relative tolerance of 4e-3 | step_error_pct 15.1% | slower |
| phase step deck with the corrector's control preset to 0.7 V | trajectory by up to 4.7 ps, and lock came no earlier at tt | no faster |

The pump deck's figures depend on the time step and on the state of the pump's inner nodes at the start of a run, which a fresh transient from the operating point sets and a held restart does not. The phase step deck runs the whole IP with the logic, and its trajectory after the step moves by several ps with any change of the run, as the loop wanders by about 5 ps in lock (`model-check-settling.md`).

At ss the logic's first clock comes about 60 cycles after the start, where it comes after about 20 at tt. The corrector's control starts at 0.13 V from the operating point with its hold released, and the hold's weak pull-up brings it to about 0.6 V, where `ck_in` starts to switch, after about 58 cycles. A preset of that node would shorten the ss run by about a third, but at tt it moved the figures and saved nothing, so it is not in the deck.

The phase step, about half of `model_check`, and the front deck, about a quarter, are therefore left as they were, and `model_check` stays above its share.
