# Phase step against the model

This one is open at ss. The `model_check` bench steps the source by 30 degrees once the logic has declared lock on transistors and compares the phase error of the next 24 cycles with the model. The first version compared it with a first-order loop and missed by 39.7% at tt, 104.2% at ss and 24.5% at ff in the sign-off run, because the transistor loop overshoots and rings and the corrector spreads the step over several reference edges.

The model now carries three things that the transistors showed:

1. the line's answer to a vctrl step over several edges and the pump's charge per ps near lock, which make the loop ring,
2. the open-loop answer of the receiver, corrector and line to the same source step (`model_front_step.sp`, loop open with vctrl held), which the plant takes as its disturbance (at tt, -87.0, -17.0, -14.8 and -12.1 ps on the step's cycle and the next three),
3. the line's answer to vctrl measured in the same deck with the corrector sensing `ph0`, because the corrector answers the line's own duty change and adds a long tail to the taps (at tt its overshoot with the small-signal a is 25.2% against 16.7% with the line alone).

The whole IP now starts with vctrl held at the model's lock point until the release, as the `loop` bench does, instead of coming down from the operating point. Lock came 32 cycles after the release instead of 56, and the run ended at 149 ns instead of 178.

| Run at tt, 800 MHz | Start | Cycles settled after lock | step_error_pct | Line-alone taps | CPU |
|---|---|---|---|---|---|
| sign-off version, first-order model | vctrl from its operating point, error -454 ps at the release | 8 | 39.7 | | 6.0 min whole bench |
| 1 | vctrl held at 0.605 V, error -13.7 ps at the release | 8 | 18.4 | 20.4 | 8.4 min whole bench, 2.0 min the transistor deck |
| 2 (deck alone, same model) | the same | 40 | 24.1 | 24.2 | 2.5 min the transistor deck |

The step's figures are not settled to 0.5 ps. Between runs 1 and 2 they moved by up to 10.1 ps, and the error before the step by 3.5 ps. The loop does not settle to a fixed error after lock. It wanders by about 5 ps over 20 to 40 cycles with the 14-cycle ring that the step also excites, and the two runs already part before the step, where their decks differ only in the run's length, so the wander is that of a lightly damped loop rather than of the start. The bench keeps the short wait, because a longer one does not converge and costs more, and the row's figure at tt lies between 18.4 and 24.1% depending on it. The cure is the loop's own damping, which belongs to the pump's and the corrector's redesign (doc/failures/loop-overshoot.md).
