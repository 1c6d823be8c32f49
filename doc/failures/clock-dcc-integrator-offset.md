# Corrector integrator held away from 50%

The first integrator was a steering pair with clocked gates (ph0 into a pmos mirror diode that sourced into vctl, ph0_n sinking from vctl) and keep-alive currents on the mirror. In the closed-loop bench at tt (dcc, tt, duty_in_pct=40 and 50) ph0 settled at 55.8% and 60.4%. With both gates at full swing the tail sits near 1.1 V, above the mirror diode, so the source side stopped working as a current source. We replaced the mirror by a fixed half-unit pmos source into vctl and let the pair sink the unit current from vctl whenever ph0_n is above ph0.

With the dumped half of the tail current going to vdd, the tail swung between about 1.1 V and vctl every cycle and the charge it pulled out of vctl held ph0 at 38.8% (dcc, tt, duty_in_pct=40). The dump side now goes into a pmos diode that sits near the middle of the vctl range, which cut the error to about 3% at 40 and 60% input. The remaining error still grows with the distance between vctl and the dump node, so the next step is to hold the dump node at vctl with a small replica follower.
