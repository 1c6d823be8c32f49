# Corrector slowed edge too slow for a 40% input

The first cut of the corrector used a slowing inverter of length 1 um (pmos 2.1 um, nmos 0.42 um wide) to get a ramp of about 300 ps. In the closed-loop bench at tt with 40% input duty (dcc, tt, duty_in_pct=40) the slowed node only fell to about 0.4 V during the 500 ps high phase, the skewed inverter never rose above 0.7 V and `ck_in` stayed low. We halved the slowing inverter's length to 0.5 um, which gives a ramp of about 150 ps that completes within the shortest half period, and widened the skewed inverter's pull-up and the control device to keep about 35% of duty range at 800 MHz.
