# Corrector moved ck_in's rising edge

The detector takes the line's reference from ck_in's rising edge, so the corrector may move only the falling edge. The threshold adjuster on a slowed edge moved both. The `dcc` bench now measures the delay from the receiver's falling edge to ck_in's rising edge in every cycle after the release. With the old corrector (schematic, `dcc` bench with the release at 50 ns and 80 steps a cycle, scratch runs) that delay changed by up to 33 ps a cycle, averaged over four cycles, and spanned 183 ps while the corrector settled at tt with 40% input. It spanned 126 ps at ff with 40% input, and at ss with 40% input the corrector ran in a limit cycle and the edge moved by whole nanoseconds.

Most of that movement did not come from the threshold. When the control branch was weak, the skewed inverter's falling edge, which became ck_in's rising edge, was a slow discharge through the control device, so its speed followed vctl. The corrector's useful range came mostly from that edge.

## Fix

ck_in's two edges now come from separate paths. A second inverter with a long pmos (`ramp`) and a plain inverter (`fixed`) give the rising edge, and no device that vctl reaches is on that path. The adjuster gives the falling edge. Its pull-up is enabled only while the input is high and is starved by a pmos on vctl, so skew rises on the slowed falling ramp where vctl puts it, and skew is reset by an nmos while the input is low. An OAI gate (`merged`) follows skew while the input is high and `fixed` once it is low. A higher vctl now means a weaker pull-up and a later falling edge, which keeps the loop's sign with the same integrator. The hold sets vctl with a pmos diode that carries the unit current from nbias.

In `signoff sim signoff/quad_dll.toml dcc` (schematic, 800 MHz) the rising edge now moves by at most 0.21 ps a cycle on the four-cycle average and spans at most 6.3 ps, at every corner and input duty. The corrector's supply power at tt is 201 to 204 uW against 208 to 211 uW before, on the same bench.

## Attempts

These were scratch runs of the `dcc` bench at tt and 800 MHz, schematic.

A fixed inverter beside the old adjuster, joined by an AOI gate that picked one of them for each edge, brought the span of the rising edge down to 12 to 21 ps. The adjuster's threshold alone then had about half the old range, so 40% input was left at +3.6%, and the supply power rose to 246 to 263 uW.

A skew reset and an enabled pull-up, with the old nmos control branch, did not work either. The control branch's gate on slow coupled the falling ramp into skew, which went down to -0.3 V, and skew then rose at about the same point of the ramp whatever vctl was. With vctl forced from 0.2 to 1.2 V the duty moved by only 5.6%.

A pmos-starved pull-up had the range, but while the fixed inverter shared slow with the adjuster, the adjuster's gates loaded that ramp by an amount that followed vctl. With vctl forced to 0.5 and 0.65 V the rising edge moved by 10.7 ps (60% input). The separate `ramp` inverter removed that.

## Bench changes

The bench takes 80 steps a cycle. At ff with 60% input, 60 steps let the duty of the new corrector wander from cycle to cycle on the coarse time grid and gave a settling time of 85 ns, against 21 ns at 80 steps and 20 ns at 120 (scratch runs). The release moved from 30 to 50 ns, because at ss with 60% input the receiver's own delay, measured from the source, still fell by about 30 ps over the first 15 cycles after 30 ns. With vctl forced constant the delay from the receiver's output to ck_in followed it by about 12 ps, so that drift was not the corrector's.

The rising-edge step is taken on the delay averaged over four cycles. The logic divider on ck_in loads it differently in alternate cycles, and that alone moves the edge by about 1.1 ps from one cycle to the next (tt, vctl forced, 0.6 ps or less with the divider removed). The raw figure is printed as `rise_step_raw_ps` and reads 1.1 to 2.0 ps.

## Still open

No row covers 600 MHz. In scratch runs at 600 MHz with 107 steps a cycle (the same time step as the bench at 800 MHz) the residual is at most 0.56% at every corner for 40% and 60% input, and that closest case is ff with 40% input, where vctl sits near the strong end of the control device. The whole loop was rerun once with this corrector, at tt with 800 MHz, 40% input and a -30 degree start (`loop` bench, schematic, with the rest of the tree as it then stood). It gave a hold error of 4.6 ps, lock detect after 32 cycles, output duty of 50.2 to 50.4% and 4.918 mW. A copy of that deck that also saved ck_in and t0 showed where the remaining movement of the reference comes from. Over the first 30 cycles after the release, ck_in's period stayed within 3.6 ps of 1250 ps and mostly alternated by about 1.2 ps, the divider's pattern. The period of t0 moved by up to 6 ps and that of the detector's buffered reference by up to 8 ps in the first 12 cycles. The dummy stage between ck_in and t0 runs on vbn and vbp, so its delay follows vctrl while the loop settles. No other loop case has been rerun.
