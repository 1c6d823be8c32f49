# Line swallowed 40% pulses at the detector's release

With 40% input duty and a +30 degree preset, the corrector was held at mid-scale until the detector's release, and the line at the low preset control voltage passed none of the short input pulses. At the release the detector saw reference edges and no feedback edge, its up pulse ran past 2.5 ns and set `stall`, and the logic restarted from the pump's preset after the loop had already recovered. Lock came 84 cycles after the release at tt (`loop`, tt, 800 MHz, 40%, +30 degrees) and 96 to 112 at ff.

The logic now has a settle state between the preset and the release, in which the corrector runs while the detector is still held in reset. In the same run the line passed edges two cycles after the corrector's release, so the state lasts two logic cycles. Lock then came 36 cycles after the release at all four typical points. The corrector is still held at mid-scale during the bias wait and the preset, so a clock that stops while the detector is held cannot wind it up.
