# Line taps read from the wrong edge

The first `model_line_step.sp` found the buffered reference edge after the settling time and, separately, the first edge at `t0` after the same time. Where `t0` rose just before the end of the settling time, its buffered edge came just after it, so the deck stepped vctrl one period before the edge that it counted as tap 0. In a `model_check` run at tt (800 MHz, band 1, 0.605 V) the taps came out as 0.66, 0.21, 0.08, 0.03, 0.01, 0.01, where the `model` run at the same corner, whose edges happened to line up, gave 0.23, 0.47, 0.19, 0.07, 0.03, 0.02 at 0.608 V. The first set makes the loop look almost first order (0.1% overshoot at a = 0.30 against 5.5%).

The deck now takes the `t0` edge inside the period before the buffered edge at which vctrl steps, so tap 0 is always the edge that is in the line when the pump's charge arrives. The bench's `line_taps` test checks the shares against a known step in both directions.

The same runs showed that the idle replica on `vbn` and `vbp` matters. With the replica's gates and the bias wires added to the deck, as at the top level, the answer at tt, 800 MHz slowed to 0.14, 0.35, 0.22, 0.14, 0.06 and 0.10 over six edges, so the deck now follows sixteen edges and the model keeps eight taps.
