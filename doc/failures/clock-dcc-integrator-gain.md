# Corrector integrator rebuilt around an amplifier

The steering-pair integrator left a residual that grew with the distance of vctl from its dump node, because its half source and its sink changed by 2 to 4.5% over the control swing. In the loop this gave 46.6% and 52.9% at tt with 40% and 60% input, and up to 56.3% at ff. In the `dcc` bench as it then stood, with an inverter driving the corrector, it gave 47.1% at tt with 40% input. The attempts below were scratch runs of that bench at 800 MHz, with the line replaced by the bench's stand-in.

We first low-passed ph0 and ph0_n with resistors and capacitors and compared the two averages with a five-transistor amplifier driving the integrating capacitor. With a 5 uA tail and a 0.1 pF capacitor the loop had far too much gain against the 5 ns averaging pole. At tt with 40% input, vctl ran in a limit cycle between 0.56 and 0.74 V with a period of about 27 ns, and the bench read 52.4%.

The integrator is now an amplifier with the capacitor in its feedback path, so the input resistor's current sets the rate and the amplifier only holds its virtual ground `sum` still. With an 86 kohm input resistor the input current exceeded what the amplifier could deliver at ss with 40% input (that scratch run had the supply at 1.8 V), and vctl cycled between 0.33 and 0.66 V. A 200 kohm resistor and a wider pair fixed that.

Comparing ph0 with ph0_n left ph0 at 49.4% at ss (`dcc`, ss, 60% input, 1.2 V peak-to-peak), with the same figure when the real line replaced the stand-in. The averages of ph0 and ph0_n were equal, but both outputs read 48.5 to 49.4%, because each output buffer shortens its high time by about 18 ps at ss and a comparison of two such outputs can't see it. The amplifier now holds ph0's own average at half of vdd, set by a divider of the same resistors, and a third inverter in the output chain restores the loop's sign. The same case reads 50.07%.

Switching the amplifier's tail off during the hold kicked vctl down by about 0.2 V at the release, before the pmos mirror turned on. The tail now stays on, and the hold shorts `sum` to its reference while a small nmos diode sets vctl near the control device's threshold.

The control device was widened (w=4 l=0.5, switch w=5) so that a high input duty can be brought down to 50% at ff. A wider device again (w=6) reached further at ff but made the transfer so steep at ss that the loop cycled with a period of about 18 ns (ss, 40% input). With the receiver in front, 60% input still left -0.82% at ff (`dcc`, ff, 60%, 0.4 V peak-to-peak), with vctl creeping up at the flat end of the transfer. The real line in place of the stand-in gave -1.15% in the same case, so the stand-in was not the cause. Narrowing the fixed pull-up from 0.7 to 0.55 um moved the whole transfer down and brought that case to -0.32%.

The adjuster's range is still narrowest at ff. In scratch runs with the receiver in front, 35% input is corrected at every corner, but 65% input leaves -2.7% at ff.

The corrector is still not settled at ss with 40% input. With the receiver in front, that input reaches the corrector as 43.9%, vctl sits near 0.60 V where the transfer is steepest, and the duty swings between 45% and 53% from cycle to cycle in a limit cycle. The 20-cycle average reads -0.60% (`dcc`, ss, 40%) and -0.78% in a scratch run of the same deck, and the duty never stays within 0.5% of its average (settle_ns of 85 ns, the length of the run). A 0.13 pF integrating capacitor (`xcint` w=8) cut the swing but did not remove it. A gentler transfer at ss, or a loop gain that falls where the transfer is steep, is the next step.

A corrector that moved only ck_in's falling edge (see "Corrector moved ck_in's rising edge") did not cycle at ss with 40% input. On its `dcc` bench (schematic, ss) that case read 0.22% and settled in 18 ns. It was withdrawn because it lost the loop's start with 60% input, as that note describes.

The limit cycle at ss with 40% input came from the amplifier's own pole, not from the transfer alone. A four-unit tail (w=8 l=1) moves that pole out, and the same case (`dcc`, ss, 40%) now settles in 41 ns with a residual of 0.04%. The note on the corrector freeze has the runs.
