# Held vctrl drifting through a monitor measurement

The monitor holds the pump from its first centring window to the read of its second 1000-comparison window, so vctrl must keep its value on the 0.3 pF loop capacitor for about 3.4 us at 600 MHz. The `pump_hold` bench measures the current into a held vctrl at the lock point of 600 MHz, the capacitance of that node, and the line's delay gain there, and judges the drift in delay over the two windows and their reads, 2032 clock cycles (`pump_hold_drift` at every corner and `pump_hold_drift_hot` at ff and 125 C, each at most 0.5 ps). It is a deck of its own beside the `charge_pump` bench, because inside the pump bench every transient of the line's lock search ran the whole pump deck, and a run at tt had used 9 CPU-minutes, against 2 for the pump bench alone, before it was stopped three line runs into the search.

The first design failed by three orders of magnitude. A DC sweep of a held pump with its top-level loads (scratch decks, schematic) gave these currents out of vctrl:

| Corner | 0.6 V | 0.9 V | 1.2 V |
|---|---|---|---|
| tt, 27 C | 23.9 nA | 36.9 nA | 60.4 nA |
| ss, 125 C | 12.3 nA | 25.5 nA | 47.7 nA |
| ff, 125 C | -402 nA | -241 nA | -154 nA |

Two paths carried nearly all of it. The replica's 12 kohm tie from rep to vctrl carries the servo's residual, rep sits 0.3 to 0.8 mV below vctrl, and that current flowed on while the pump was held (24 to 60 nA at tt). At 125 C the preset divider's off header leaks through the divider into vctrl, about 0.35 uA at ff. At tt the first path alone would have moved vctrl by about 250 mV over one measurement, hundreds of picoseconds of delay.

Both paths now end on the dummy node instead of vctrl whenever they are not in use, through a changeover switch at the vctrl end of each. The replica's tie changes over in hold, and the divider's tap everywhere outside preset, so its leakage no longer reaches vctrl in lock either. The dummy node follows vctrl within a few mV and takes these currents through its buffer, and vctrl keeps only the off switches, with a few mV across them. Their junction leakage then sets the drift at 125 C. With small switches the PMOS junctions on vctrl pushed in about 35 pA more than the NMOS junctions pulled out, and with switches wide enough to keep the replica's tie near 12 kohm the balance tipped the other way. The sizes in the circuit (replica tie 3 and 2.5 um, divider tap 3 and 3 um) hold the net current within 6 pA from 0.6 to 1.2 V at ss and 125 C and at ff and 125 C, and within 5 pA at tt and at ff and -40 C.

The replica's switch adds 0.4 to 2 kohm over the range, so its resistor is now 11 um long instead of 13 um and the tie stays within 11% of its former 13.9 kohm (12.5 kohm at 0.6 V, 15.5 kohm at 1.2 V). The switches add about 8 fF to vctrl in lock (317.6 against 309.9 fF at tt, 0.9 V). In the pump bench at tt the net-charge rows moved toward zero (-3.20 to -3.12% at 0.6 V, -1.13 to -0.93% at 0.9 V, -4.77 to -3.90% at 1.2 V), the preset stayed at 1.105 V with 0.21 mV between its two starts, and the model's preset time constant rose from about 0.8 to 1.4 ns through the divider's switch. The largest move, at 1.2 V, is more than the replica tie's change accounts for. The divider's resistors now load the dummy node instead of vctrl outside preset, which may change how closely the dummy node follows vctrl at each turn, but that was not separated. A first try with switches 4 to 4.8 um wide, the divider's tap joined to vctrl except in hold, added 37 fF and lowered the model's bandwidth by about 8% at tt.

A direct transient of the held node over the whole 3.39 us agreed with the rate from the DC current and the capacitance (40.7 uV both ways at tt, 53.1 uV both ways at ff and 125 C, held at 0.66 V in a scratch deck of the pump and its loads), so the bench takes the rate.

The `pump_hold` bench gave these figures on the schematic (`signoff sim signoff/quad_dll.toml pump_hold` at each corner, the hot crossing run with it):

| Corner | Lock band, vctrl | Delay gain | Net current into vctrl | Capacitance | vctrl drift | Delay drift |
|---|---|---|---|---|---|---|
| tt | 4, 0.662 V | 1565 ps/V | +3.82 pA | 0.320 pF | +40.4 uV | 0.063 ps |
| ss (125 C) | 2, 0.654 V | 1261 ps/V | +3.09 pA | 0.354 pF | +29.5 uV | 0.037 ps |
| ff (-40 C) | 6, 0.600 V | 1931 ps/V | +5.65 pA | 0.302 pF | +63.3 uV | 0.122 ps |
| ff, 125 C | 6, 0.533 V | 2309 ps/V | +6.74 pA | 0.300 pF | +76.0 uV | 0.176 ps |

At ff and 125 C the window comparator's high threshold is 1.47 V, above the pump's 1.3 V ceiling, and 600 MHz locks at 0.53 V, near the pump's floor.
