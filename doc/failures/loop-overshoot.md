# Loop overshoots and rings after the release

With the loop gain raised to about 0.2 to 0.35 a cycle (Icp/C of about 0.18 V/ns), the closed loop no longer settles like a first-order loop. In scratch runs of the `loop` bench at tt, 600 MHz, 50% input duty and a -30 degree start, the phase error after the release went -140, -106, -75, -38, -6, +19, +41, +46, +24, +5, -16, -19 ps and then rang by up to 14 ps with a period of about ten cycles. At 800 MHz and +30 degrees it fell from 108 ps to 0 in five cycles, overshot to -53 ps and crept back over about 20 cycles. The overshoot keeps the error outside the phase window long enough that lock is declared 48 cycles after the release at 800 MHz, against 40, and it leaves hold errors near the 10 ps limit.

The error falls by a nearly constant 30 to 37 ps a cycle while it is large, rather than by a fixed share of itself, so part of the response acts like a slew limit. A first-order loop with one cycle of lag in the line's bias, which the line alone shows (a 20 mV step of vctrl gives 70% of its delay change in the first cycle and 97% by the third), would not overshoot at this gain.

Attempts so far:

1. A 0.5 pF loop capacitor with the first pump and the four-unit line bias (first loop): a 20 ps limit cycle at 600 MHz. The capacitor went back to 1 pF and the gain to about 0.1, which missed the bandwidth row.
2. The pump's own memory removed (doc/failures/pump-loop-memory.md): its servo no longer drags the up current with vctrl, and its dummy node follows vctrl within about a nanosecond. At ss the overshoot fell from -47 to -26 ps with no drift tail. At tt the ringing stayed.
3. A scratch copy with the dummy node driven from vctrl by an ideal source and the servo's gate frozen: the loop still overshot by about 40 ps at tt and 46 ps at ss and rang with a period of 10 to 18 cycles. So the remaining cause is in the path from vctrl through the line to the detector, not in the pump.

Later scratch runs of the `loop` bench (tt, 800 MHz, 40% input, -30 degrees, a copy of the IP per run) split the response into its parts.

4. The replica line's starving gates moved to ideal copies of `vbn` and `vbp`: the error went -106, -94, -81, -58, -43, -20, -9, +10, +23 ps after the release, as before, and the hold error was 6.1 ps. The shared bias is not the cause. A step of vctrl on the line alone with its real loads (band 3, 20 mV) gives 25%, 75%, 93% and 100% of the delay change on the four edges that follow, at 0.65 V as at 0.85 V. Without the bias decoupling capacitors it gives 32%, 86% and 97%, with twice the ripple on `vbn`.
5. The corrector's input opened at the release, so its control holds: the overshoot stayed (+22 ps), but the ringing after it fell from up to 13 ps with a period of about 16 cycles to within 4 ps. The corrector moves ck_in's rising edge whenever its control moves, and it answers the line's own duty change during acquisition over 10 to 20 cycles, so the reference edges wander while the loop settles.
6. The pump's charge measured by the model's pump deck near lock: at tt and 0.85 V the charge of a pulse difference is that of 63 uA with 100 ps of lead, but 79 to 81 uA with 5 to 20 ps, and the detector widens a small lead by another 5 to 20%. The small-signal loop gain is therefore about 1.4 to 1.5 times the figure that the model prints, and it reached about 0.4 a cycle at tt, 800 MHz. With the line's lag of about one cycle on top of the detector's own cycle, that gain overshoots. A 13 um square loop capacitor (about 0.35 pF) with the model's pump taken at 20 ps of lead gave 0.15 to 0.34 a cycle and bandwidths of 21.2 to 39.7 MHz over the corners (`signoff sim signoff/quad_dll.toml model --corner tt,ss,ff` on that copy). At tt, 800 MHz, 40% input, -30 degrees the overshoot fell from 27 to 18 ps and the hold error from 6.3 to 4.0 ps, but with a +30 degree start the error still swung to -40 ps and lock came 48 cycles after the release, at ss with 40% input the ringing grew to 52 ps, and with 60% input and +30 degrees the tt run started at 35.6 and then 27.1 degrees and was rejected. A 12 um capacitor with the present corrector met the tt points with 40% input and with -30 degrees (4.9 to 7.9 ps) but started the tt run with 60% input and +30 degrees at 35.4 and then 27.2 degrees, so it was rejected too. Neither capacitor is in the design. The model still takes the pump at 100 ps of lead, so its bandwidth figures understate the loop's small-signal bandwidth, which this estimate puts above 50 MHz at 600 MHz at tt and ff.
7. At ff, 600 MHz, the loop sits in a limit cycle of -13 to +24 ps. With the up and dn pulses equal within 1 ps, vctrl still falls by 1.4 to 1.9 mV a cycle, and the pump's dummy node departs from vctrl by -14 to +21 mV from cycle to cycle. A pump deck with 1 ps of lead at that point loses about 1.3 mV a cycle.

The remaining fixes are therefore in the corrector, which must move only the edge of ck_in that the detector does not use without cycling through a slow line (see "Corrector moved ck_in's rising edge"), in the pump's charge at the minimum pulses, and then in a loop capacitor of about 0.35 pF with the model's pump taken near lock. The rows that this holds open (`lock_time`, and `lock_typical` and `lock_corners` where the hold error comes near 10 ps) stay in `signoff/pending` with their figures.

## Fix

Three changes together removed the overshoot at tt. The model now carries the line's measured taps and the pump's charge per ps near lock (`doc/model.md`), and with them the loop needs Icp/C of about 0.08 to 0.15 V/ns for at most 5% overshoot. The loop capacitor is two 0.35 pF units instead of one 0.25 pF unit, about 0.12 V/ns. The corrector is frozen from the release until lock (`doc/failures/loop-corrector-freeze-duty.md`). On the drawn line at tt the four 800 MHz points then hold 3.0 to 6.8 ps with lock 32 cycles after the release, against 21 ps of ringing on the drawn line before these changes (`signoff sim signoff/quad_dll.toml loop --corner tt`, extracted line). The model gives at most 3.7% of overshoot at tt and ff. At ss the same capacitor leaves the loop slow at 800 MHz (0.07 a cycle, 11 MHz), which is the gain spread that a pump tracking the line would remove (`pump-gain-tracking` in `signoff/pending`).

