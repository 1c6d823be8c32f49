# Phase step against the model misses at tt and ss

This one is open. The `model_check` bench starts the whole IP with the logic's direct start at the band that the line alone gives, with no initial condition on vctrl, steps the source by 30 degrees once the logic has declared lock, and compares the phase error of the next 30 cycles with the model's first-order step response. Three runs were made at tt, 800 MHz (`signoff sim signoff/quad_dll.toml model_check --corner tt`).

| Run | Cycles | Step taken | step_error_pct | CPU |
|---|---|---|---|---|
| 1 | 140 | at the first quiet instant after lock detect | no figure, the run ended one cycle after the step | 9.1 min |
| 2 | 200 | the same | 24.3 | 12.9 min |
| 3 | 240 | 24 cycles after lock detect | 21.5 | 10.8 min |

Today's sequencer goes from its bias wait straight to settling on a direct start and never asserts `pump_preset`, so vctrl starts from the operating point (1.49 V at tt in the first two runs, 0.87 V at the release in the third, after the line had changed), and lock came about 130 cycles after the start. The run therefore cannot yet show that the preset lies inside the window, and it costs twice the 5 CPU-minutes that the bench may take. In run 2 the phase error was still falling from +18 ps towards the pump's hold error when the step came, and that drift was read as response, so run 3 waits 24 cycles after lock detect, as the `loop` bench does before it measures.

Run 3 shows two things that the first-order model leaves out. The reference edges reach the detector through the receiver and the duty-cycle corrector, and they took the 104 ps step as 87 ps in the step's own cycle followed by 4, 14, 14, 6 and 7 ps in the next five, because the corrector answers the one long low phase. The line also ran about 15 ps short in the cycle after the long period, so the error went to -16 ps where the model gives +6 ps. After that the transistors ring with a period of about 20 cycles and a peak of +23 ps, which a first-order loop cannot do. Driven by the reference edges that the detector actually saw, the model comes within 16.8% of the step (`step_error_tracked_pct`), so most of the miss is the corrector's answer to the step, and the rest the ring.

At ff the same bench met the row with 18.2% (7.7% on the reference edges) at 11.7 CPU-minutes. At ss the first run ended one cycle short of the 30, because the step takes longer to reach `t0` there, so the deck now runs 36 cycles after the switch. The second ss run gave 38.9% (25.0% on the reference edges) at 8.3 CPU-minutes: the reference edges took the step as 85 ps and then 14, 12, 30, 13 and 15 ps more, and the error peaked at +35 ps eight cycles later. The next step is to give the model the corrector's step response and the line bias pole, both measured at the corner, rather than to judge the row on the reference edges.
