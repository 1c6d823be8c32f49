# Corrector integrator on low-threshold devices

At `ss_cold` the corrector passed every edge once the receiver had low-threshold pmos, but it left a residual of +4.1 to +4.5% at 0.8 and 1.2 V peak-to-peak, 600 and 800 MHz (dcc bench with 100 fF pads and 80 ps edges, schematic, scratch runs). Its integrating amplifier was starved there. Its tail sat at 0.07 V and its mirror at 0.26 V, because the plain pmos threshold is near 1 V at ss and -40 C.

We put the amplifier's pair on `nfet_01v8_lvt` and its mirror on `pfet_01v8_lvt` at the same sizes. The tail then sat at 0.15 V and the mirror at 0.62 V, but the residual stayed at +4.26 to +4.62%, so the amplifier was not the cause. A probe showed the input resistor's end (`sense_r`) averaging 0.915 V against 0.852 V on `sum`. The freeze switch between them, a plain transmission gate at half of vdd, barely conducts at ss and -40 C, and its nonlinear resistance rectified the tap's current.

With a low-threshold pmos in that switch the residual fell to 0.58 to 0.84% with the low-threshold amplifier and to 0.16 to 0.53% with the plain one, so the plain amplifier was kept.
