# Power bench lost lock from an unstarted bias

The first `power` deck set `vctrl` to the lock point by `.ic` alone and released the detector after eight cycles. Run through `signoff sim`, its operating point found the bias not started (nbias 0.60 V instead of 0.79 V, `ck_in` at 0.88 V), which the same deck run by ngspice outside signoff did not. While the bias started, the pump's servo pulled `vctrl` through its replica tie, so the loop started far from lock. One run ended with `vctrl` at 0.68 V and ph0 191 ps early, and the line's power had halved.

The bench now holds `vctrl` at the preset through a switch until the release, as the `loop` bench does, and releases the detector 24 cycles in, once the corrector has settled. The fixed deck ended 0 ps and -15.5 ps from the reference on the circuits before and after the power cuts.
