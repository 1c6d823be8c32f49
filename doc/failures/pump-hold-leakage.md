# Held vctrl drifting through a monitor measurement

The monitor holds the pump from its first centring window to the read of its second 1000-comparison window, so vctrl must keep its value on the 0.3 pF loop capacitor for about 3.4 us at 600 MHz. The pump bench now measures the current into a held vctrl at the lock point of 600 MHz, the capacitance of that node, and the line's delay gain there, and judges the drift in delay over the two windows and their reads (`pump_hold_drift`, at most 0.5 ps).

The first design failed by three orders of magnitude. A DC sweep of a held pump with its top-level loads (scratch decks, schematic) gave these currents out of vctrl:

| Corner | 0.6 V | 0.9 V | 1.2 V |
|---|---|---|---|
| tt, 27 C | 23.9 nA | 36.9 nA | 60.4 nA |
| ss, 125 C | 12.3 nA | 25.5 nA | 47.7 nA |
| ff, 125 C | -402 nA | -241 nA | -154 nA |

Two paths carried nearly all of it. The replica's 12 kohm tie from rep to vctrl carries the servo's residual, rep sits 0.3 to 0.8 mV below vctrl, and that current flowed on while the pump was held (24 to 60 nA at tt). At 125 C the preset divider's off header leaks through the divider into vctrl, about 0.35 uA at ff. At tt the first path alone would have moved vctrl by about 250 mV over one measurement, hundreds of picoseconds of delay.

In hold both paths now end on the dummy node instead of vctrl, through a changeover switch at the vctrl end of each. The dummy node follows vctrl within a few mV and takes these currents through its buffer, and vctrl keeps only the off switches, with a few mV across them. Their junction leakage then set the drift at 125 C, about 35 pA out of balance, because the PMOS junctions on vctrl push in more than the NMOS junctions pull out. The new switches therefore take NMOS devices twice as wide as the PMOS ones, which brings the net current within 8 pA from 0.6 to 1.2 V at every corner and at ff and 125 C.

A direct transient of the held node over the whole 3.39 us agreed with the rate from the DC current and the capacitance (41.1 against 42.7 uV at tt, 26 against 20 uV at ff and 125 C), so the bench takes the rate.

The switch on the replica's tie adds its on-resistance to the 12 kohm in normal operation, up to about 10 kohm at 1.2 V, which lowers the servo residual that flows into vctrl. The net-charge rows moved with it at tt (-3.20 to -3.16% at 0.6 V, -1.13 to -0.89% at 0.9 V, -4.77 to -3.99% at 1.2 V), and the replica's pole moved down by up to about half. A wider switch or a shorter resistor would put that back, at the cost of more junction on vctrl.

The divider's leakage still reaches vctrl outside hold, about 0.35 uA at ff and 125 C, which the loop must cancel with about 10 ps of static phase error at 600 MHz. That crossing has no loop row yet.
