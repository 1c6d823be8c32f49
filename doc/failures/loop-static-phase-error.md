# Static phase error from pump mismatch in the first closed loop

The first closed loop on transistors (scratch copy of the `loop` bench at tt, 800 MHz, 50% input duty, monitor left out) locked in about 50 cycles and then held the feedback edge 15 ps ahead of the reference, against a limit of 10 ps. In lock both detector outputs pulse for the minimum width of about 125 ps every cycle. The pump's dn charge per pulse was about 20% above its up charge, so the loop had to hold the up pulse longer by that share of the minimum pulse to balance it.

The cause was in the pump, and its fix is described in the pump's own note on pulsed mismatch. The loop was rerun with the new pump at the four typical points of the lock rows.
