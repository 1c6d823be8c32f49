# Corrector too slow for a short loop run

With an integrating capacitor of 0.3 pF the corrector needed about 100 ns after its release to reach its final duty. A loop run that stops a fixed number of cycles after lock detect caught it still moving. In the `loop` bench at tt, 800 MHz, 40% input duty and a -30 degree preset, stopped 24 cycles after lock detect (50 steps a cycle), the outputs had 45.3% duty against 46.9% after 200 cycles, and the phase error was still drifting by 3 to 4 ps as the corrector moved the edges through the line.

We cut the capacitor to 0.1 pF (one 7 um MIM square). In scratch runs of the same deck the duty 40 cycles after lock detect was 46.7 to 46.8% at 40% input, against 46.9% after 200 cycles with the old capacitor, and the largest phase error over the last 20 cycles fell to 6.2 to 7.3 ps at the three points tried. The corrector's residual error, from its integrator's finite gain, is unchanged by this and is a separate open item.
