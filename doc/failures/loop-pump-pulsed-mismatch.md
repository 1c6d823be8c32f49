# Pulsed up charge below the DC current

In the charge_pump bench at tt with 300 ps pulses at 800 MHz, the up current inferred from the step of vctrl was 41 to 44 uA while the DC sweep gave 57 uA, and dn read 49 to 54 uA. A transient of the pump alone with one up pulse showed why. The source node sat 0.33 V above the dummy node while up was off, but 0.43 V above vctrl while up was on, because the on path ran through the hold transmission gate as well as the up gate. Every pulse therefore spent part of its current recharging the source node, whose twelve source units make it about three times the capacitance of the sink node, and gave that charge to the dummy node when it ended.

The hold gate is now gone from the vctrl path. Hold gates the switch drive instead (up_on_n = nand(up, hold_n), up_on = nor(up_n, hold), and the same for dn), and each current has its own on switch to vctrl and an identical off switch to the dummy node. With that change alone the bench, now driven from the detector, read -7% at 0.9 V (tt) instead of -23%.

The rest came from the dummy follower. A single-stage follower has an output resistance of 1/gm, about 8 kohm, and with one-sided pulses it carries the other current's average, so the dummy node sat 80 mV below vctrl during up pulses and 70 mV above it during dn pulses. With an ideal follower the mismatch fell to +2% at 0.9 V. The follower is now two stages with NMOS and PMOS input halves and a Miller capacitor, which gives 0.5% at 0.9 V and -5% at 1.2 V (tt).

This is still open at the bottom of the range. At 0.6 V (tt) up gives 44 uA against 54 uA for dn, and with both pulsing vctrl falls by 1.06 mV a cycle. There the up switches conduct through their NMOS halves with little overdrive, the source node is kicked by about 0.15 V at each edge of up_on, and it settles with a time constant of about 150 ps, which is longer than the pulse. Doubling the switch widths and the drive made the dummy amplifier unstable in this bench, so the next step is make-before-break drive, with separate gate signals for the NMOS and PMOS halves.

The dummy amplifier itself is also not finished. At ff with vctrl at 0.9 V the dummy node rings around vctrl by about 30 mV with a period near 9 ns and settles only slowly, which puts -7% and -0.72 mV a cycle into the bench. Its compensation needs to be worked out against the reservoir capacitor before the figures at ss and ff mean much.

Both open points have since been reworked in the pump itself. A replica branch with a servo amplifier now sets the up current equal to the dn current at the voltage of vctrl, which holds the DC mismatch within 0.05% at every corner over 0.5 to 1.3 V. The dummy amplifier is a single stage, compensated by its reservoir, and no longer rings. The pump's notes on its dummy buffer and on its switch drive give the runs and what is still open.
