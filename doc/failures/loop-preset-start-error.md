# Loop runs started away from the asked phase error

The `loop` bench sets the band and `vctrl` that give the asked start error on the line alone, with a 50% clock from an inverter driver, and holds that `vctrl` until the detector's release. In the sign-off run of the first loop, the start error measured at the last reference edge before release was 37.7 degrees against +30 asked at tt, 800 MHz, 40% input duty, and 33.5 against +30 at 600 MHz. The bench still reported those runs. At ss the preset had been clipped at 1.3 V and ran from 17 degrees.

There were two causes. The line's delay depends on the duty of `ck_in`, which in the loop comes from the receiver and the held corrector rather than a 50% driver (at tt, 0.95 V, band 0, the line alone gave 1,369 ps at 40% duty against 1,354 ps at 50%). And the logic applied the start band only when it left the bias wait, so until the settle interval the line ran at band 0 (at 600 MHz the lag sat near -410 ps instead of -139 ps).

The logic now loads the band from its first cycle after reset, and the corrector runs through the bias wait and the six-cycle settle interval, about 36 clock cycles before the release. The bench holds `vctrl` on an ideal source through a switch that opens at release, and trims it three times, 18, 25 and 31 cycles after the corrector starts, by the measured lag over the line's delay gain. `benches/loop.py` now fails a run whose start error, measured from the waveforms, is more than 2 degrees from the one asked.

Two trial sign-off runs showed why the trims are spaced as they are. With two trims 5 cycles apart, runs at tt and ss ended 3 to 17 degrees from the asked start. In the loop the line answers a step of `vctrl` over about five cycles, where it took about two alone, because the replica's stages share `vbn` and `vbp`, and the corrector still moves the delay by about 2 ps a cycle at 60% input. A second trim made before the first had taken full effect therefore corrected the wrong error.

Two things in ngspice cost runs on the way. A `stop when time > T` stays true once passed, so it stops again at every following step until it is deleted, and two trims then used the same lag and doubled the correction. `delete` takes debug numbers, and every vector in the `save` list takes one, so the deck sets its saves first and names the numbers of its stops in a comment. With both fixed, the tt run at 600 MHz and 50% duty started at -30.56 degrees against -30 asked (scratch copy of the bench with the committed circuits).

With the corrector frozen before the release, the line in the loop no longer moves under the trims, so the bench trims twice, 3 and 8 cycles after the corrector's freeze, and the logic releases the detector 12 cycles after it. The deck follows the logic's own events (the freeze, the release, lock detect) rather than fixed times, and counts its run limit from the release. Its earlier form trimmed while the corrector still settled, and in the first runs with the frozen corrector, whose control still drifted, the tt run at 40% input and +30 degrees started at 33.4 and then 27.2 degrees and was rejected. With the corrector's control held, the four tt points at 800 MHz started within 1.9 degrees of the asked error on the first run.

## Repeat of a missed start

A run that starts more than 2 degrees from the asked error is repeated once. The repeat used to run without trims from the level at the release, moved by the miss over the line-alone delay gain. With the line bias whose delay gain steepens near the top of the range, the tt run at 40% input and -30 degrees started at -28.0 degrees, and its repeat at -32.1 degrees, so it was rejected. The level at the release is not the level that gives the start, because the line is still answering the second trim when the detector is released, and a run without trims settles to a different level altogether.

The repeat now keeps both trims and aims them past the asked error by the first run's miss. At tt, 40% input and -30 degrees, with the tolerance narrowed to 1 degree in a scratch copy so that the repeat runs, the first run started at -28.11 degrees and the repeat at -30.82 degrees, with 4.1 ps of hold error (`signoff sim signoff/quad_dll.toml loop --corner tt`, extracted line).

## Starts once the corrector holds

In the sign-off run of the thick-oxide line bias the 18 direct runs started 0.07 to 2.50 degrees later than asked on their first run, and two were repeated. The corrector's frozen control was drifting through the trims then (`doc/failures/loop-device-bypass.md`). With device bypass off, the 18 direct runs at tt, ss and ff started within 1.3 degrees of the asked error on their first run, none was repeated, and the trims need no offset (`signoff sim signoff/quad_dll.toml loop --corner tt,ss,ff`, extracted line).
