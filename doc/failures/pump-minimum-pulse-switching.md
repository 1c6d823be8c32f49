# Net charge at the minimum pulse from the switch turns

With up and dn both at the detector's minimum pulse the pump still takes charge off vctrl, and in the closed loop the dummy node falls behind vctrl while vctrl steps. The `pump_net_charge_*` rows read -7.8%, -3.8% and -23.9% of one current's charge at tt on the bench as it was.

## The bench

Part of those figures came from the bench. It took the net charge from the drift of vctrl over eight cycles at 12.5 ps a step, and one current's charge from two long up pulses, which pull the dummy node 55 to 300 mV away from vctrl. In scratch runs of one detector and pump per level with vctrl held by a source, integrating the source's current, the net charge at tt and 0.6 V was -0.316 fC at 1 ps and at 2 ps a step, -0.323 fC at 5 ps and -0.473 fC at 10 ps. A step of 10 ps therefore moves the figure by about 2% of one pulse (8.6 fC).

The `charge_pump` bench now holds each vctrl with a source, integrates its current over two cycles after two, at 5 ps a step, and divides by dn's DC current onto a held vctrl of 0.9 V times the mean of the two pulse widths. Its second run presets the outer pumps and frees the middle pump's vctrl while its feedback leads and lags by 25 ps for three cycles each, and prints the dummy node's departure from vctrl at each reference edge (`dummy_turn_mv`) and at its worst (`dummy_peak_mv`). On the unchanged pump the bench (schematic) reads:

| Corner | 0.6 V | 0.9 V | 1.2 V | dummy at the edge | vctrl step a cycle | pump power |
|---|---|---|---|---|---|---|
| tt | -3.20% | -1.13% | -4.75% | 21.0 mV | 7.5 mV | 0.354 mW |
| ss | +3.78% | +1.38% | -4.97% | 28.6 mV | 6.7 mV | 0.338 mW |
| ff | +0.24% | -0.79% | -4.64% | 13.5 mV | 8.1 mV | 0.370 mW |

These come from `signoff sim` of the `charge_pump` bench at each corner. The run costs 2.2 CPU-minutes at tt, 1.5 at ss and 2.5 at ff on a shared machine. In a run of the same deck at tt that stopped after one operating point and 100 ps, 41 s went into reading the netlist of about 1,150 transistors and 9 s into the operating point, and the two transients add the 5 ps steps of the held run and the 20 ps steps through the 20 ns preset, which the stepping pump needs. Leaving the stepping pump out and taking the preset at 100 ps steps saved only 16 s at ff.

## Causes

Waveforms of one pump at tt with vctrl held show that the steered nodes never settle inside the pulse. At 0.6 V the source node sits at 0.73 V and rises to 0.98 V at the turn-on, then to 1.02 V after the turn-off, and the sink node falls by about 0.15 V at each turn. At the low end only the NMOS halves of the transmission gates conduct, and they conduct only while their gates are above the node voltage plus a body-affected threshold (by our estimate about 1.35 V for the up side). The off switch's NMOS half therefore lets go early in the fall of its gate and the on switch's NMOS half takes over late in the rise of its own, which leaves about 35 ps in which the up current has nowhere to go but the node's own capacitance. At the top of the range the PMOS halves do the same with thresholds near ground. The node then settles through the switch with a time constant of about 50 to 60 ps, read from the waveforms, so part of the kick is still on it when the on switch lets go. The same happens on the sink node with other thresholds, and the two errors do not cancel.

At the top of the range the up cascode is in triode. A DC operating point with both currents on vctrl at 1.25 V shows 0.16 V across it against a saturation voltage of 0.29 V at tt and 0.12 V against 0.43 V at ss, where the source array is also 0.03 V short. The array's drain capacitance then joins the steered node. The dn cascode is 0.22 V short at ss with vctrl at 0.55 V.

The dummy buffer adds to it at the top. Replacing the buffer by an ideal follower in the variant with wider cascodes moved the 1.2 V figure from -2.2% to +1.7% at tt. While vctrl steps, every cycle in which one output leads steers the other current into the dummy node for the lead (56 uA for 25 ps is 1.4 fC, about 9 mV on the node), and the buffer recovers it over more than a cycle (by our estimate its folded path puts two mirror poles in series).

## Attempts

Scratch runs of one detector, lock window and pump per level, vctrl held by a source, 2.5 ps a step, net charge over four cycles after three, as a share of 56 uA times the up pulse (schematic, tt unless noted):

| Change | 0.6 V | 0.9 V | 1.2 V |
|---|---|---|---|
| as built | -3.6% | -1.7% | -5.0% |
| as built, ss | +3.0% | +0.4% | -5.5% |
| steering switches twice as wide, gates 1.5 times | -3.6% | -2.4% | -4.0% |
| nor pull-down 2 um and nand pull-up 3 um | -10.1% | +2.9% | -5.2% |
| four skewed gates, on halves early and off halves late at both edges | -2.1% | -7.1% | -6.5% |
| off-switch gates from weak gates | -1.1% | -5.8% | -6.0% |
| low-threshold NMOS halves in every steering and replica switch | +0.4% | -4.4% | -6.2% |
| cascodes three times as wide at 0.35 um, bias moved so that both stay saturated at tt | -10.4% | -0.5% | -2.2% |
| the same with low-threshold NMOS halves | -2.7% | -6.4% | -3.9% |
| wider cascodes with an ideal follower on the dummy node (diagnostic) | -14.0% | +0.6% | +1.7% |
| off-switch gates through poly resistors, about 40 ps | -2.5% | -0.1% | -4.7% |
| the same at ss | +4.2% | +1.4% | -5.0% |
| the same with low-threshold inputs in the dummy buffer | -2.5% | -0.1% | -4.9% |
| wider cascodes and resistor-delayed off gates | -7.3% | +1.2% | -3.4% |
| off gates interlocked behind the on gates, nand(up, up_on) and nor(up_n, up_on_n) | -7.3% | +11.1% | -0.9% |
| interlock on the PMOS halves only | -4.5% | -17.6% | -1.7% |

The resistor-delayed off gates were also run on an earlier version of the bench, with one more cycle before the two measured, giving -2.03%, +0.45% and -4.43% at tt and +4.96%, +2.02% and -4.60% at ss, against -3.18%, -1.24% and -4.72% at tt for the pump as built. Halving the dummy reservoir gave -2.94%, -1.36% and -5.10% at tt, with 20.1 mV at the edge against 21.0 mV, so the buffer's recovery is not set by the reservoir.

No variant holds every level at both corners, so the pump is unchanged. Every change of the order in which the eight switch halves turn moves the middle of the range by several percent in one direction and the low end in the other, because at 0.9 V both halves of each gate conduct only within about 0.3 V of the rails. Wider cascodes fix the top at tt but add drain capacitance to the steered node, which makes the low end worse. The next step is steering that does not depend on where the gate signals cross the node voltage, for example gate-switched cascodes whose channel charge goes to the deep node, with arrays sized so that both the array and the cascode stay saturated at ss with vctrl at 1.25 V.

Arrays and cascodes saturated over the whole window at ss were tried afterwards on their own. They meet every level at ss and 1.2 V at tt, but move the middle at ff to +2.15% and the bottom at tt to -7.66% (see "Headroom of the pump's arrays and the charge per ps near lock", section Headroom and the net charge).
