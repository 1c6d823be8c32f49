# Half the vbn branch lags the loop

The line bias mirrors its `vbp` replica current into an NMOS diode that gives `vbn`, and both branches were four units. Cutting the vbn branch to two units saves about 70 uA at tt, and `vbn` keeps its level because mirror and diode shrink together. In an `.ac` of the bias with the main and replica lines as load (tt, vctrl 0.81 V) the path from `vctrl` to `vbn` then fell to -3 dB at 59.7 MHz instead of 77.9 MHz, and its lag at 30 MHz grew from 27.3 to 36.0 degrees. That is lag inside the loop, which already rings after the release (`doc/failures/loop-overshoot.md`).

The 200 fF capacitor on `vbn` is about a quarter of that node's capacitance, since `vbn` carries only the NMOS starving gates. With three units and no capacitor the path reached -3 dB at 78.7 MHz with 26.9 degrees of lag at 30 MHz, as fast as before, and `vbp` was unchanged at 94.6 MHz. The branch is now three units without the capacitor, which saves about 40 uA.
