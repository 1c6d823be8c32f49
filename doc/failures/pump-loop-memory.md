# Pump memory in the closed loop

The `loop` bench (whole IP on transistors, schematic) showed the loop carrying on past zero error. At tt, 600 MHz, 50% duty and a -30 degree start, vctrl kept falling for two cycles after the error had crossed zero, the error overshot to +61 ps and then rang by 10 to 25 ps. At ss, 800 MHz, 60% duty and a +30 degree start, the error overshot to -47 ps and took about 30 cycles to come back, while vctrl overshot to 0.92 V and drifted back to 0.85 V.

We found two memories in the pump. The first was the replica servo. Its Miller capacitor (0.5 pF from pgate to rep) meant that rep could only follow vctrl if the replica's up and dn currents differed by that capacitor's charging current, and the servo produced that difference by moving pgate, which sets the pump's own up current. In a scratch transient of one idle pump with vctrl ramped at 20 mV/ns, rep fell 8.7 ns behind vctrl and pgate moved by 20 mV at tt. The up current therefore rose while vctrl rose and fell while it fell. The same effect inflated the `charge_pump` bench's measure of one current's charge, which it takes from two long up pulses that ramp vctrl. That measure read 22.8 mV at tt, against 16.0 mV in a scratch copy with pgate frozen by a 10 uF capacitor. The servo also moved the net charge with both pulsing, so the bench's earlier shares of -3.6, +1.3 and -3.1% at tt owed much to it (the table under Still open gives the same pump with pgate frozen).

The second memory was the dummy node. With 2 um mirrors at 5 uA and a 0.25 pF reservoir, the dummy buffer lagged vctrl by 2.5 to 3.3 ns, and every turn of the steering switches moved the steered node between the two voltages.

To see how much of the ringing was the pump's, we ran the two loop cases with the dummy node driven by an ideal source from vctrl and pgate frozen. The loop still overshot (to +40 ps at tt and -46 ps at ss) and rang with a period of about 10 cycles at tt and 18 cycles at ss, by up to 30 ps at tt. The ringing itself therefore comes from outside the pump. The pump's part is the extra overshoot and the slow drift after it.

## Changes

The Miller capacitor and its resistor are gone. A 12 kohm resistor now ties rep to vctrl, so rep follows vctrl by itself and the servo only has to trim the static mismatch, with the gate load of pgate as its dominant pole. In the ramp test rep now follows within 0.04 ns (tt), 0.29 ns (ss) and 0.02 ns (ff), and pgate moves by 1.5 to 3.2 mV during the ramp and settles over about 10 ns after it. That is what is left of the servo's memory, under a tenth of what it was at tt. The dummy buffer's mirrors are now 0.5 um long with the same W/L, and the reservoir is 0.1 pF. In the same ramp test the dummy node follows 0.85 ns behind at tt, 1.4 ns at ss and 0.6 ns at ff. A 0.05 pF reservoir gave 0.50 and 0.98 ns, which is close to what the other capacitance on the node allows at the present buffer currents.

Scratch loop runs on the same decks, with only the pump exchanged:

| Case | Pump | Error after release (ps) |
|---|---|---|
| tt, 600 MHz, 50%, -30 deg | before | -141, -105, -75, -36, -8, +18, +43, +60, +55, +43, +21, +11, then 10 to 25 ps of ringing |
| | ideal dummy node, pgate frozen | -141, -104, -66, -26, +6, +39, +40, +34, -5, -24, -45, -36, then about 30 ps of ringing |
| | after | -140, -107, -75, -38, -9, +15, +37, +40, +20, +5, -11, -11, then within 13 ps |
| ss, 800 MHz, 60%, +30 deg | before | +136, +122, +96, +72, +43, +25, +2, -7, -20, down to -47, then back to 0 over about 30 cycles |
| | ideal dummy node, pgate frozen | +134, +117, +84, +57, +23, -2, -25, -36, -46, then rings by up to 17 ps |
| | after | +135, +119, +88, +65, +34, +16, -6, -15, -26, then -5 to -10 ps from the tenth cycle on |

The `loop` bench run through `signoff sim` after the change, on a tree where other blocks had also moved, gave at tt -140, -106, -75, -38, -6, +19, +41, +46, +24, +5, -16, -19, then up to 14 ps of ringing (hold error 11.8 ps against 8.0 ps before, lock after 32 cycles). At ss it started at 41 degrees and gave +123, +111, +80, +57, +27, +6, -17, -23, -33, then settled to -5 ps within about 25 cycles. The remaining ringing at tt is smaller than the loop shows with an ideal pump, so it is not the pump's, and the hold error row at tt now depends on where that ringing stands in the last 20 cycles.

The ss runs started at 44 degrees instead of 30, where the bench's preset search landed on this tree, so the loop bench rejects them and they give no rows. The trajectories are still comparable, since every variant started from the same preset.

## Still open

With the servo no longer flattering it, the `charge_pump` bench shows the pulsed mismatch of the switches themselves. The second row of each corner is the pump as it was before this change, with pgate frozen by a 10 uF capacitor (scratch copies of the same bench).

| Corner | Pump | 0.6 V | 0.9 V | 1.2 V | Pump power |
|---|---|---|---|---|---|
| tt | after | -7.76% | -3.80% | -23.92% | 0.36 mW |
| tt | before, pgate frozen | -22.5% | -15.7% | -39.1% | |
| ss | after | -1.60% | -3.94% | -14.20% | 0.34 mW |
| ss | before, pgate frozen | -2.8% | -3.4% | -10.5% | |
| ff | after | -3.28% | -2.14% | -8.86% | 0.38 mW |
| ff | before, pgate frozen | -8.5% | -6.3% | -11.0% | |

The rows at ff were within 2% before this change only because the servo's lag raised the measured one-current charge. The largest error is at 1.2 V, where the up cascode has about 0.2 V left. We did not separate the up and dn parts of it in these runs. The long up pulses that the bench uses for one current's charge also pull the dummy node 55 to 300 mV away from vctrl, because the buffer cannot carry the other current's 56 uA. A cleaner measure would hold each pump's vctrl with a source and integrate its current.

At ff, 600 MHz, 50% duty and +30 degrees, the loop wanders between -8 and +28 ps after release both before and after the change (hold error 25.3 ps before, 25.9 ps after, scratch runs on the same deck).
