# Pulsed up charge below the DC current

This one is open. In the charge_pump bench with 300 ps pulses at 800 MHz, the up current inferred from the step of vctrl is 41 to 44 uA at tt while the DC sweep gives 57 uA, and the dn current reads 49 to 54 uA. The mismatch figure is therefore -15% to -21% at tt and reaches -44% at ss with vctrl at 1.3 V. With both pulses on together the net step is only -0.3 mV a cycle at 0.9 V (tt), about 3.5% of one pulse's charge, so the error is mostly in the single-sided case. Doubling the follower's tail current to 40 uA did not change it, so the dummy node is not the cause. The next suspects are the charge that the up transmission gate and the large drain capacitance of the twelve source units exchange at each edge.
