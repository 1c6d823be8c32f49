# Corrector freeze that let its control move

The corrector moves ck_in's rising edge, which is the detector's reference, so its control must stay put from the detector's release until lock. The logic now settles it once after each restart with the detector held, then freezes it (`dcc_freeze`) through every preset, band step, stall and acquisition, and after lock lets it run one logic cycle in sixteen. The mid-scale hold (`dcc_hold`) is used only in the bias wait after a reset or a restart. The `dcc` bench checks the freeze by stopping the sensed tap's pulses two cycles into a 40-cycle freeze, as a slow line can during acquisition, and reports the change of ck_in's duty between the fourth and the last four cycles of the freeze (`freeze_drift_pct`).

The attempts below were runs of that bench (schematic, 800 MHz), at ss with 40% input unless noted, first as `signoff sim signoff/quad_dll.toml dcc` and then as scratch copies of its deck.

1. A switch pair that moved the far end of the input resistor from `sum` to `ref`. The stopped tap then pulled `ref` down through the input resistor, because `ref` is a resistor divider, and the duty moved by -29%.
2. The switch pair at the tap's end of the resistor instead, so the resistor ran from `ref` to `sum` while frozen. The amplifier's own offset (about 10 mV between `sum` and `ref`) then drove a current through the resistor and vctl crept, -3.2% over the freeze. The narrow series switch also shifted the residual to +1.2%, because its on-resistance differed between a high and a low tap.
3. Both ends opened, `sum` left with the integrating capacitor alone and the far end tied to `ref`. The charge left on the tap end at each freeze kicked `ref` by about 40 mV, which vctl follows. A 20 um square `ref` capacitor cut the kick to about 3 mV and the bench's figure to within 0.8%. In the loop (`signoff sim signoff/quad_dll.toml loop`, tt, 800 MHz, 40% input, -30 degrees) it failed. The operating point, taken before the logic's reset, left `ref` at 1.03 V, and the large capacitor took about 80 ns to recover, so vctl followed `ref` down through the freeze and the outputs' duty fell from 50.5 to 44%. The run that followed it started at 33.4 degrees against 30 asked, because the trims chased the moving line.

The corrector now leaves `ref` alone. While frozen, the resistor's far end goes to `park`, a copy of `ref` with its own divider and a 10 um square capacitor, which takes the tap's current and sits near the tap's average, so little charge moves into `sum` when the resistor reconnects. The switch pair on `sum` has a pmos 1.4 times the nmos (w=1 and 1.4), which balances their channel charge at half of vdd, and `ref` keeps its 5 um square capacitor and recovers in a few ns. With this form the bench (all nine points, tt, ss and ff at 40, 50 and 60% input) gives a residual of -0.03 to +0.11%, settling in 5 to 45 ns and a freeze change of -0.002 to +0.12%, the largest at ss with 40% input.

The limit cycle at ss with 40% input (45 to 53% duty, settling 85 ns) came from the integrating amplifier, whose single-unit tail left a pole close to the corrector's loop bandwidth where the threshold adjuster is steepest. A four-unit tail (w=8 l=1) removed it, and the same case settles in 41 ns with a residual of 0.04%. The corrector draws about 30 uA more for it and the park divider, 263 to 265 uW at tt against 208 to 211.
