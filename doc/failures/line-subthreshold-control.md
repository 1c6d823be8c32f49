# Delay line: control range lost below the NMOS threshold

In the first cut `line_bias` copied vctrl onto vbn through a matched NMOS pair. At L = 0.3 um the NMOS threshold is about 0.7 V, so over the lower third of the control range the starving devices were subthreshold and the line stopped. The `line_delay` bench at tt (400 MHz, band 0) gave no edges at vctrl 0.7 V, and a 10 uA floor current alone still gave no edges at vctrl 0.6 V and 800 MHz. A cross-coupled pair of fixed strength made this worse, because at low current it held the stage in its old state.

The bias now adds a resistor current and subtracts a PMOS current that falls as vctrl rises, so the starving current stays above about a sixth of its top value at 0.58 V and the delay gain stays near 2 to 3 ns/V through the middle of the range. The cross-coupled pair is starved from vbn and vbp at a quarter of the main current, so it can never overpower the stage.
