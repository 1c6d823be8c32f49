# Line swallowed 40% pulses at the detector's release

With 40% input duty and a +30 degree preset, the corrector was held at mid-scale until the detector's release, and the line at the low preset control voltage passed none of the short input pulses. At the release the detector saw reference edges and no feedback edge, its up pulse ran past 2.5 ns and set `stall`, and the logic restarted from the pump's preset after the loop had already recovered. Lock came 84 cycles after the release at tt (`loop`, tt, 800 MHz, 40%, +30 degrees) and 96 to 112 at ff.

The logic now has a settle state between the preset and the release, in which the corrector runs while the detector is still held in reset. In the same run the line passed edges two cycles after the corrector's release, so the state lasts two logic cycles. Lock then came 36 cycles after the release at all four typical points. The corrector is still held at mid-scale during the bias wait and the preset, so a clock that stops while the detector is held cannot wind it up.

The settle state later became the corrector's only run before lock. The corrector moves ck_in's rising edge, the detector's reference, so a corrector that ran through acquisition coupled its own loop to the detector's, and every preset and band step sent it back to mid-scale. The logic now holds it at mid-scale for two logic cycles after a reset or a restart, lets it settle for nine with the detector held and vctrl preset (about 39 ns at ss with 40% input on the `dcc` bench, 45 ns with 60%), and freezes it three cycles before the release. It stays frozen through band steps and stalls until lock, and then runs one logic cycle in sixteen. It senses the detector's buffered reference rather than ph0, because that tap sits ahead of the four line stages and keeps toggling while a slow line swallows short pulses. The note on the corrector freeze has the circuit and its runs.
