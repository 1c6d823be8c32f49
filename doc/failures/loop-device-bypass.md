# Frozen corrector drifting in the loop bench

At ss with 40% input the `loop` bench held 20 to 29 ps of phase error, because the corrector, let go at lock, moved ck_in's rising edge by about 100 ps over five cycles. The corrector had not been let go from the level it froze at. Over the 60 cycles from its freeze to lock detect, its control fell from 0.626 to 0.610 V and ck_in's duty from 51.6 to 43.6% (a copy of the sign-off deck at ss, 800 MHz, -30 degrees, that saved the corrector's nodes), while the receiver's output held 47.9%. The `dcc` bench, whose own freeze case showed no such drift, runs without device bypass, and the loop deck ran with it.

Ammeters in series with every device on the integrating node (`sum`) showed where the charge came from. The freeze switches and the hold switches carried under 1 nA, but the gate of the amplifier's input device delivered 15 to 23 nA into `sum` throughout the freeze, which no physical gate current of a 4 by 0.5 um device explains. With `bypass=0` in the same deck, that current fell to 0.1 nA, the control moved by 0.7 mV over the freeze and ck_in's duty by 0.4%. Device bypass skips a device's evaluation when its terminal voltages barely move, and on a node that only a capacitor holds, the skipped charge updates add up.

The loop, power and start decks and the model's phase step now run with bypass off. It costs about a fifth more CPU time a loop run. With it, the ss run at 40% input and -30 degrees held 10.7 ps against 29.5, and the one at +30 degrees 12.6 ps against 20.2 (`signoff sim signoff/quad_dll.toml loop --corner ss`, extracted line, with the divider's input buffer of `doc/failures/clock-divider-load.md`). A step of about 20 ps is still left when the corrector is let go, from the ripple point that the freeze holds.
