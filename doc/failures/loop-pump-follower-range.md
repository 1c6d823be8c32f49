# Two-stage dummy amplifier dead at the bottom of the range

The first two-stage dummy amplifier used the NMOS input pair of the old follower. In the charge_pump bench at tt with vctrl at 0.6 V, up read 24 uA against 57 uA for dn and vctrl fell by 2.3 mV a cycle with both pulsing. The pair needs about 0.6 V of gate drive at 5 uA, so its tail sat at 15 mV and both branches were cut off. A single-stage follower degrades gracefully when that happens, but here the first stage output floated and the output stage lost its bias. We added a PMOS input pair of minimum length with its body on its own tail, which covers the low end, and let both pairs drive the same first stage output.

The two-stage amplifier has since been replaced by a single stage with the same two input halves, because it rang at ff. The pump's note on its dummy buffer gives the runs.
