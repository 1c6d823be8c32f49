# Receiver coupling still settling when the logic starts

The `loop` bench starts its forwarded clock at one rail of the clock, so the operating point charges the receiver's coupling capacitors to the full 0.4 V of the differential swing. Once the clock runs, the coupled inputs carry that offset and lose it with the 10 ns time constant of the coupling. In a scratch copy of the bench at tt, 800 MHz, 60% input and a +30 degree start (`signoff sim signoff/quad_dll.toml loop --corner tt --at freq_mhz=800 --at duty_in_pct=60 --at phase_error_deg=30`, with ck_in, rx_out and p4 saved), ck_in was high for 11% of the first cycle and 25% at 14 ns, and the line swallowed those pulses. The corrector then starts from a receiver output that is still moving, and the preset trims chase it.

A forwarded clock runs long before the IP leaves reset, so its coupling capacitors rest at the clock's mean. We tried sources that start at that mean for the operating point and join the clock before the first edge, in the `loop` and `phase_step` decks. The receiver's output was then within 0.2% of its final duty from the second cycle, and the starts at tt and ss with 40% input came within 0.4 degree of the asked 30 degrees on the first run. It went in only with other changes that were withdrawn (the one-edge corrector and a larger loop capacitor), and with the present corrector and a 13 um loop capacitor the ss runs at +30 degrees lost their start, so the bench still starts at a rail. It belongs with the corrector's repair.

The `loop` bench now starts each source at its mean through a step that ends within one edge, before the first clock edge, together with the frozen corrector. In the tt runs at 800 MHz and 40% input (`signoff sim signoff/quad_dll.toml loop --corner tt`, schematic) the receiver's output then held 43.5% from the first cycles on. The same runs showed that the operating point, which ngspice takes before the logic's reset reaches the corrector, left the corrector's `sum` and `ref` at 1.4 V, and `ref` took about 40 ns to return through its divider. A real reset lasts far longer, so the bench starts both nodes at half of vdd.
