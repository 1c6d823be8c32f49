# Receiver duty distortion at the common-mode extremes

A single self-biased complementary amplifier with a plain inverter gives 48.9% output duty at 0.9 V common mode, but 37.9% at 0.6 V and 57.0% at 1.2 V (clock_rx, tt, vcm=0.6 and 1.2), with the delay moving from 142 ps to about 300 ps. At the extremes one of the two input pairs is nearly off, so the amplifier output rises and falls at very different rates and crosses the inverter threshold at unequal times. Widening the tails did not help, and neither did two swapped amplifiers feeding a third (about 43% and 57% at the extremes, 160 uW). The receiver is kept in its simple form for now and the fix is still open.
