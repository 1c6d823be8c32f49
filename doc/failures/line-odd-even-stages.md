# Delay line: odd and even stages of unequal delay

The first cut had one starved inverter a side, from in_n to out_p and from in_p to out_n. The rising edges of the p taps then come alternately from two chains that meet only through the cross-coupled pair, so any difference between the starved pull-up and pull-down, and any skew between t0 and t0_n, shows up as alternating stage delays. The `line_delay` bench at tt (400 MHz, vctrl 1.3 V, band 0) gave 128, 141, 130 and 140 ps, about 10% apart, which is far beyond the 4 ps stage-to-stage share at 800 MHz.

We now build each side from two starved inverters, so out_p follows in_p and every p tap edge comes through the same kind of path. The same run gives four stage delays within 1%.
