# Corrector moved ck_in's rising edge

The detector takes the line's reference from ck_in's rising edge, so the corrector may move only the falling edge. The threshold adjuster on a slowed edge moved both. A copy of the `dcc` bench measured the delay from the receiver's falling edge to ck_in's rising edge in every cycle after the release. With the old corrector (schematic, `dcc` bench with the release at 50 ns and 80 steps a cycle, scratch runs) that delay changed by up to 33 ps a cycle, averaged over four cycles, and spanned 183 ps while the corrector settled at tt with 40% input. It spanned 126 ps at ff with 40% input, and at ss with 40% input the corrector ran in a limit cycle and the edge moved by whole nanoseconds.

Most of that movement did not come from the threshold. When the control branch was weak, the skewed inverter's falling edge, which became ck_in's rising edge, was a slow discharge through the control device, so its speed followed vctl. The corrector's useful range came mostly from that edge.

## The one-edge corrector

We built a corrector whose two edges came from separate paths. A second inverter with a long pmos (`ramp`) and a plain inverter (`fixed`) give the rising edge, and no device that vctl reached was on that path. The adjuster gave the falling edge. Its pull-up was enabled only while the input was high and was starved by a pmos on vctl, so skew rose on the slowed falling ramp where vctl put it, and an nmos reset skew while the input was low. An OAI gate (`merged`) followed skew while the input was high and `fixed` once it was low. The hold set vctl with a pmos diode that carried the unit current from nbias.

On that `dcc` bench (schematic, 800 MHz, every corner, 40 to 60% input) the rising edge moved by at most 0.21 ps a cycle on the four-cycle average and spanned at most 6.3 ps, the residual was 0.14 to 0.27%, settling took 8 to 42 ns (including ss with 40% input, where the present corrector cycles), and the supply power at tt was 201 to 204 uW against 208 to 211 uW.

## Attempts

These were scratch runs of the `dcc` bench at tt and 800 MHz, schematic.

A fixed inverter beside the old adjuster, joined by an AOI gate that picked one of them for each edge, brought the span of the rising edge down to 12 to 21 ps. The adjuster's threshold alone then had about half the old range, so 40% input was left at +3.6%, and the supply power rose to 246 to 263 uW.

A skew reset and an enabled pull-up, with the old nmos control branch, did not work either. The control branch's gate on slow coupled the falling ramp into skew, which went down to -0.3 V, and skew then rose at about the same point of the ramp whatever vctl was. With vctl forced from 0.2 to 1.2 V the duty moved by only 5.6%.

A pmos-starved pull-up had the range, but while the fixed inverter shared slow with the adjuster, the adjuster's gates loaded that ramp by an amount that followed vctl. With vctl forced to 0.5 and 0.65 V the rising edge moved by 10.7 ps (60% input). The separate `ramp` inverter removed that.

## Bench changes that went with it

The bench took 80 steps a cycle. At ff with 60% input, 60 steps let the duty of the new corrector wander from cycle to cycle on the coarse time grid and gave a settling time of 85 ns, against 21 ns at 80 steps and 20 ns at 120 (scratch runs). The release moved from 30 to 50 ns, because at ss with 60% input the receiver's own delay, measured from the source, still fell by about 30 ps over the first 15 cycles after 30 ns. With vctl forced constant the delay from the receiver's output to ck_in followed it by about 12 ps, so that drift was not the corrector's.

The rising-edge step was taken on the delay averaged over four cycles. The logic divider on ck_in loads it differently in alternate cycles, and that alone moves the edge by about 1.1 ps from one cycle to the next (tt, vctl forced, 0.6 ps or less with the divider removed). The raw figure read 1.1 to 2.0 ps.

## In the whole loop, and why it was withdrawn

In the `loop` bench the one-edge corrector removed most of the slow ringing after lock. With the loop capacitor at 13 um square, tt, 800 MHz, 40% input and -30 degrees settled within 4 ps after a 12 ps overshoot, against rings of up to 13 ps with the present corrector (scratch runs of `signoff sim signoff/quad_dll.toml loop` on copies of the tree). With 60% input and a +30 degree start it lost the start at tt and ff: the bench holds vctrl at the start level from time zero, where the line is slow and passes only pulses between about 38 and 60% high. A copy that saved ck_in, rx_out and p4 showed the held corrector at 70% high, the line swallowing those pulses, and then a cycle of about 17 ns between 30 and 70% high until the release, because the integrator winds up whenever the line passes no edge. Three attempts did not cure it in the time we had:

1. A twice larger integrating capacitor: dcc rows still met (settling at most 52 ns), tt with 60% input and +30 degrees still had no start.
2. ph0 cut off while held, so that the held level does not follow a stuck ph0: settling at most 26 ns on the `dcc` bench, the same loss of the start in the loop.
3. The bench's level switched onto vctrl only 18 cycles after the corrector starts, so that the corrector settles on the logic's own preset: the start came out 36 to 39 degrees at +30 asked and 27.4 degrees on the repeated run (tt, 40% input), so the bench rejected it, and the tt run with 60% input held 18.3 ps.

The present corrector therefore stays. The one-edge corrector needs a range limited to what the slowest line of the window passes, and a held level at mid-range, before it can return.

## Other runs of the one-edge corrector

In scratch runs at 600 MHz with 107 steps a cycle (the same time step as the bench at 800 MHz) the residual was at most 0.56% at every corner for 40% and 60% input, and the closest case was ff with 40% input, where vctl sat near the strong end of the control device. The whole loop was rerun once with this corrector, at tt with 800 MHz, 40% input and a -30 degree start (`loop` bench, schematic, with the rest of the tree as it then stood). It gave a hold error of 4.6 ps, lock detect after 32 cycles, output duty of 50.2 to 50.4% and 4.918 mW. A copy of that deck that also saved ck_in and t0 showed where the remaining movement of the reference comes from. Over the first 30 cycles after the release, ck_in's period stayed within 3.6 ps of 1250 ps and mostly alternated by about 1.2 ps, the divider's pattern. The period of t0 moved by up to 6 ps and that of the detector's buffered reference by up to 8 ps in the first 12 cycles. The dummy stage between ck_in and t0 runs on vbn and vbp, so its delay follows vctrl while the loop settles.
