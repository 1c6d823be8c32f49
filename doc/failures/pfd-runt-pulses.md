# Detector outputs too weak for a full minimum pulse

The lock window bench drives the window from the detector itself, with the charge pump as its load. In that bench the lagging output, which carries only the minimum pulse, never reached the supply. It peaked at 1.18 V of 1.71 V at ss and at 1.38 V of 1.89 V at ff, for a pulse about 76 ps wide at half swing at ff. The last inverter of each output (1 um PMOS, 0.5 um NMOS) drives the pump's gate inputs, a NAND of 2 um devices on up and dn and a NOR with a 4 um PMOS on up_n and dn_n, besides the window.

Such a runt turns the pump's switches only part of the way on, and it reached the window's arbiters late or not at all. A buffered window input swallowed it entirely at ff, so that every pair set a phase flag.

We doubled the last stage of all four outputs (2 um PMOS, 1 um NMOS). The minimum pulse itself is set by the reset loop and moved little. The pfd bench gives 136 ps at tt, 173 ps at ss and 108 ps at ff (schematic, `signoff sim signoff/quad_dll.toml pfd --corner tt`, and `ss`, `ff`). The stronger outputs moved the alignment of each output with its complement. At ss the pfd bench gave -7, -14, -10 and -21 ps (up rise, up fall, dn rise, dn fall) before the change and 21, 9, 20 and -33 ps after it. Doubling the always-on pass gates of the complement paths made it worse (29, 17, 33 and -46 ps at ss), so they were left as they were. This alignment is open, and the pump bench and the loop have not been rerun with the stronger outputs.
