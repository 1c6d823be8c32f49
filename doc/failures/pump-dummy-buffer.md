# Dummy amplifier rang at ff and then followed with an offset

The two-stage dummy amplifier rang around vctrl at ff (about 30 mV with a period near 9 ns, `charge_pump` bench at vctrl 0.9 V). By our estimate from the device sizes, its output stage put the second pole near 60 MHz on the 0.4 pF reservoir, while the two input halves and the 0.2 pF Miller capacitor put the unity-gain frequency above 200 MHz. We did not run an AC analysis of it.

We replaced it with a single stage whose only high-impedance node is the dummy node, so the reservoir (now 0.25 pF) is its compensation. Its DC accuracy matters less than before, because the replica servo now matches the two currents and the dummy node carries almost no average current in lock.

The first single stage used mirror loads, with one drain of each short input pair on a diode and the other on the dummy node. In a scratch transient of one pump at tt with vctrl held at 0.9 V, the dummy node sat 19 mV below vctrl. The two drains of each pair were 0.26 V apart, and the minimum-length input devices turned that into an offset through drain-induced barrier lowering. With both currents pulsing, the bench then read -24% of one pulse at 0.9 V, because every switch turn moved the source and sink nodes by that offset.

Both drains of each input pair now sit on diodes, and every current reaches the dummy node through a mirror. The offset fell to 1 to 4 mV over the window at tt (scratch copy of the pump driven by one detector). Lengthening every mirror device from 1 to 2 um moved the worst net charge at 1.2 V from -2.5% to -2.0% of one pulse at tt and from -3.3% to -2.8% at ss in the same scratch runs.

The 2 um mirrors and the 0.25 pF reservoir later made the dummy node lag vctrl by 2.5 to 3.3 ns in the closed loop. The mirrors are now 0.5 um long with the same W/L and the reservoir is 0.1 pF. The pump's note on its memory in the closed loop gives the runs.
