# Phase step against the model

This one is open. The `model_check` bench steps the source by 30 degrees once the logic has declared lock on transistors and compares the phase error of the next 24 cycles with the model. The first version compared it with a first-order loop and missed by 39.7% at tt, 104.2% at ss and 24.5% at ff in the sign-off run, because the transistor loop overshoots and rings and the corrector spreads the step over several reference edges.

The model now carries three things that the transistors showed:

1. the line's answer to a vctrl step over several edges and the pump's charge per ps near lock, which make the loop ring,
2. the open-loop answer of the receiver, corrector and line to the same source step (`model_front_step.sp`, loop open with vctrl held), which the plant takes as its disturbance (at tt, -87.0, -17.0, -14.8 and -12.1 ps on the step's cycle and the next three),
3. the line's answer to vctrl measured in the same deck with the corrector sensing `ph0`, because the corrector answers the line's own duty change and adds a long tail to the taps (at tt its overshoot with the small-signal a is 25.2% against 16.7% with the line alone).

The whole IP now starts with vctrl held at the model's lock point until the release, as the `loop` bench does, instead of coming down from the operating point. Lock came 32 cycles after the release instead of 56, and the run ended at 149 ns instead of 178.

| Run at tt, 800 MHz | Start | Cycles settled after lock | step_error_pct | Line-alone taps | CPU |
|---|---|---|---|---|---|
| sign-off version, first-order model | vctrl from its operating point, error -454 ps at the release | 8 | 39.7 | | 6.0 min whole bench |
| 1 | vctrl held at 0.605 V, error -13.7 ps at the release | 8 | 18.4 | 21.0 | 5.3 min whole bench, 1.9 min the transistor deck |
| 2 (deck alone, same model) | the same | 40 | 24.1 | 24.2 | 2.5 min the transistor deck |

The step's figures are not settled to 0.5 ps. Between runs 1 and 2 they moved by up to 10.1 ps, and the error before the step by 3.5 ps. The loop does not settle to a fixed error after lock. It wanders by about 5 ps over 20 to 40 cycles with the 14-cycle ring that the step also excites, and the two runs already part before the step, where their decks differ only in the run's length, so the wander is that of a lightly damped loop rather than of the start. The bench keeps the short wait, because a longer one does not converge and costs more, and the row's figure at tt lies between 18.4 and 24.1% depending on it. The cure is the loop's own damping, which belongs to the pump's and the corrector's redesign (doc/failures/loop-overshoot.md).

At ff the same bench meets the row with 8.6% (9.5% with the line-alone taps), 7.3 CPU-minutes for the whole bench and 2.9 for the transistor deck.

At ss the same start gives no figure. Released 6 ps from lock at band 0 and 0.623 V, the transistor loop rings with a period of about 16 cycles and a growing swing (13, -51, +57, -90, +64, -118, +86 and -199 ps), until a pulse long enough to set `stall` sends the logic back to its preset after about 60 cycles, and lock is never declared in 240 cycles (`signoff sim signoff/quad_dll.toml model_check --corner ss`, 7.6 CPU-minutes, 4.1 of them in the transistor deck). The model agrees about the cause. With the line alone the loop at ss is stable (a = 0.221 near lock, 10.8% overshoot), but the front deck shows the corrector in its own limit cycle with the loop open (the error after the source step swings between -45 and +21 ps and back to -43 ps), and the taps measured with the corrector sensing `ph0` make the loop unstable at the same a. The sign-off version's ss run locked only because its long start came down from the operating point, and then missed by 104%. The coupled loop at ss has to be made stable in the corrector and the pump before this row can be judged there.
