# Control voltage window: thresholds as fractions of the supply

The first `vctrl_window` took both thresholds from one resistor ladder, at 0.322 and 0.678 of vdd. The `vctrl_window` bench (schematic, first-cut cell with the present bench deck) gave 0.554 and 1.156 V at ss (1.71 V, 125 C), 0.582 and 1.217 V at tt, and 0.610 and 1.279 V at ff (1.89 V, -40 C). The upper threshold therefore sank with the supply at ss, where the line needs the most control voltage, and it rose towards the pump's 1.3 V ceiling at ff, where an offset could put it out of the pump's reach so that `high` would never be asserted. The low comparator had an NMOS input pair whose tail was squeezed near 0.58 V, and its two crossings lay about 30 mV apart on a slow ramp.

We now take the thresholds from device drops that follow the pump's own compliance. The high threshold is vdd less the drop of a low-threshold PMOS diode at 10 uA, and the low one is the drop of a low-threshold NMOS diode at 10 uA. The diodes run in weak inversion, so each drop moves by only a few tens of millivolts over the corners. The low comparator has a low-threshold PMOS pair, which keeps its tail source in saturation at vdd 1.71 V.

The same bench now gives 0.570 and 1.178 V at ss, 0.587 and 1.202 V at tt, and 0.596 and 1.267 V at ff, with 5 to 8 mV between the rising and falling crossings. Under mismatch (30 samples) the low threshold has a sigma of 9.4 mV and the high one 5.0 to 5.6 mV at every corner, so the `bands` bench takes 36 and 21 mV as the offsets. The comparator draws 113 to 127 uW, against 66 to 78 uW for the ladder version, because the two references and the PMOS bias add three 10 uA branches.
