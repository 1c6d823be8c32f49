# Corrector freeze that let its control move

The corrector moves ck_in's rising edge, which is the detector's reference, so its control must stay put from the detector's release until lock. The logic now settles it once after each restart with the detector held, then freezes it (`dcc_freeze`) through every preset, band step, stall and acquisition, and after lock lets it run one logic cycle in sixteen. The mid-scale hold (`dcc_hold`) is used only in the bias wait after a reset or a restart. The `dcc` bench checks the freeze by stopping the sensed tap's pulses two cycles into a 40-cycle freeze, as a slow line can during acquisition, and reports the change of ck_in's duty between the fourth and the last four cycles of the freeze (`freeze_drift_pct`).

The attempts below were runs of that bench (schematic, 800 MHz), at ss with 40% input unless noted, first as `signoff sim signoff/quad_dll.toml dcc` and then as scratch copies of its deck.

1. A switch pair that moved the far end of the input resistor from `sum` to `ref`. The stopped tap then pulled `ref` down through the input resistor, because `ref` is a resistor divider, and the duty moved by -29%.
2. The switch pair at the tap's end of the resistor instead, so the resistor ran from `ref` to `sum` while frozen. The amplifier's own offset (about 10 mV between `sum` and `ref`) then drove a current through the resistor and vctl crept, -3.2% over the freeze. The narrow series switch also shifted the residual to +1.2%, because its on-resistance differed between a high and a low tap.
3. Both ends opened, `sum` left with the integrating capacitor alone and the far end tied to `ref`. The charge left on the tap end at each freeze then kicked `ref` by about 40 mV, which vctl follows. A 20 um square `ref` capacitor cut the kick to about 3 mV. With equal switch halves on `sum` the duty still stepped by 0.8 to 2.4% at the freeze, from the switches' channel charge. A pmos 1.4 times the nmos (w=1 and 1.4) balanced it, and wide switches on the tap end brought the residual back to within 0.1%.

With the third form the bench (all nine points, tt, ss and ff at 40, 50 and 60% input) gives a residual of -0.05 to +0.23%, settling in 25 to 45 ns and a freeze change of -0.12 to +0.77%, the largest at ss with 40% input, where `ref` is still recovering from the kick. The switches' own step at the start of a freeze is not in that figure, because the freeze starts 12 cycles before the release, where the bench's trim and the preset absorb it.

The limit cycle at ss with 40% input (45 to 53% duty, settling 85 ns) came from the integrating amplifier, whose single-unit tail left a pole close to the corrector's loop bandwidth where the threshold adjuster is steepest. A four-unit tail (w=8 l=1) removed it, and the same case settles in 39 ns with a residual of 0.02%. The corrector draws about 35 uA more for it, 257 uW at tt against 210.
