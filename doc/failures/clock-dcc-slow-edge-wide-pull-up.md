# Corrector slowed edge with a strong low-threshold pull-up

At `ss_cold` with 60% input the receiver's output is high for about 58% of the cycle, and the corrector's slowed edge, a plain pmos of w=2.1 l=0.5, rose too slowly to pass the short low pulses cleanly. With 100 fF pads and 80 ps edges the residual was +0.78% at 800 MHz and 0.8 V peak-to-peak, and the settling 61.5 ns at 600 MHz and 1.2 V (dcc bench, schematic, scratch runs).

A low-threshold pmos of w=1.4 l=0.5 fixed that case (residual +0.04 to +0.09%, settling 46.5 to 48.9 ns), but it shifted the whole transfer, so at ff with 40% input the control dropped to 0.48 V, the end of the control device's range, and the residual was +2.70% against the 0.7% row. A low-threshold pmos of w=1 l=0.5 holds both (ff with 40% input -0.04%, `ss_cold` with 60% input at most +0.19% and 56.5 ns), and is in the design.
