# Switch drive against the detector's minimum pulse

In lock both detector outputs pulse for about 125 to 155 ps each cycle, and the pump must turn each current onto vctrl and off again within that time with the same error for up and dn. We measure the net charge with both pulsing as a share of one current's charge, and the limit is 2%. The replica servo now matches the DC currents to better than 0.05% at every corner from 0.5 to 1.3 V (scratch DC sweep of two pumps with vctrl held), so what remains comes from the switching.

Every switch turn moves the source or sink node while the current changes path, and the charge it stores there goes to whichever side conducts next. With the 12 source units on the steered node, that node took about 120 ps to settle, as long as the pulse. We added a cascode between each array and its steered node, one unit for every 20 uA, which leaves only the cascode's drain on it. With an ideal, symmetric drive from two output buffers the net charge then fell within +1% and -1% at tt, within +1.4% and -3.9% at ss, and within -1.4% and -2.1% at ff (scratch copies of one pump at 0.6, 0.9 and 1.2 V).

The detector's own outputs are harder. Their edges take about 40 ps, its complement output led the true one by 10 to 15 ps, and every gate between the detector and the switches reshapes the short pulse differently at the on and off switches. These attempts were each run on a scratch copy of one detector with the lock window and 50 fF buffer loads driving one pump, ref and fb together, net charge as a share of the up charge at 0.6, 0.9 and 1.2 V. Rows two to five ran with the detector's earlier output stage (1 um and 0.5 um), and the last three with its present one (2 um and 1 um).

| Drive of the steering switches | tt | ss | ff |
|---|---|---|---|
| skewed inverters for make before break (ideal drive, no cascode, 0.9 V only) | -5.0% | | |
| nand and nor driving switch units of 1 and 2 um directly | -11.1, -2.6, +0.7% | -11.7, +4.6, -7.2% | -21, -84, +24% |
| two inverters behind the nand and the nor | -17.4, +1.3, -13.8% | | |
| inverter and always-on pass gate from the nand alone | -39.2, +1.3, -12.9% | | |
| four inverters, one for each switch gate | +29.2, -41.3, +15.4% | | |
| nand and nor driving switch units of 0.42 and 0.84 um, nor series PMOS 5.5 um | -5.4, -1.0, -2.5% | +2.2, +1.1, -3.3% | -0.7, -0.9, -2.5% |
| the same with 2 um output mirrors in the dummy buffer | -5.5, -0.8, -2.0% | +2.0, +1.3, -2.8% | -0.9, -0.8, -2.1% |
| the same with the up switches' PMOS halves at 1.68 um (0.6 and 1.2 V only) | -14.4, -0.7% | +2.3, -1.0% | |

The skewed inverters failed because overlap halves the switch drop and pulls the steered node by half of it. Buffering failed because the minimum pulse is only about five gate delays long, so any added stage clipped it unevenly at the on and off switches. Wider PMOS halves in the up switches give the up cascode more headroom at the top of the range, which helps at 1.2 V, but their gate charge hurts at 0.6 V, where they do not conduct.

The design as it stands is the second last row. The `charge_pump` bench (schematic, three detectors each with its own buffer pair) takes one current's charge as the up current times the minimum pulse width, with the up current from two long up pulses (200 and 400 ps late) whose widths differ by 200 ps. It gives:

| Corner | 0.6 V | 0.9 V | 1.2 V | up and dn width |
|---|---|---|---|---|
| tt | -4.72% | +0.64% | -3.51% | 152.6 and 153.5 ps |
| ss | +4.67% | +2.42% | -5.54% | 195.7 and 197.4 ps |
| ff | +1.39% | +1.64% | +0.89% | 120.5 and 120.2 ps |

The bench's first version took the up current from one pulse only 100 ps late, against the minimum pulse. Its extra width reached the switches almost whole while the minimum pulse was clipped, so the current came out about 45% high at tt (81 uA against 56 uA in DC) and the shares about a third low (-2.69, -0.23 and -2.43% at tt, +1.27, +0.97 and -3.20% at ss). The present figures agree with a direct integration of the switch currents in a scratch copy (7.8 fC for one minimum up pulse at tt and 0.9 V, against 7.4 mV on 1.05 pF in the bench).

The figures also move by up to 0.9% of one pulse from one run to the next when only the stimulus after the last sample changes. At 12.5 ps a step, a 1 mV change of vctrl over eight cycles is close to what the simulator resolves, so a row of 2% needs a tighter tolerance or step and a recorded convergence run.

Part of the error is the detector's own, since its dn pulse is about 1 ps wider than up at tt and 1.7 ps at ss, about -0.6% and -0.9% of one pulse. The rest is the pump's at the ends of the range, where only one half of each switch conducts and the up cascode has about 0.2 V left at 1.2 V. The next step is a switch drive whose on and off gate signals are held in step by a cross-coupled pair that is strong enough not to clip the pulse, or a wider minimum pulse from the detector's reset path so that the steered nodes can settle.

The bench has since been rebuilt around pumps whose vctrl a source holds, because its drift over eight cycles at 12.5 ps a step was not converged and its long up pulses pulled the dummy node away. A further round of drive changes, with the figures of the new bench, is in the pump's note on switching at the minimum pulse.
