# Detector minimum pulse lost at fast process, 125 C and low supply

At `ff_hot_low` (ff devices, 1.71 V, 125 C) the pfd bench measures no dn pulse with the feedback 100 ps late. A scratch copy of that run shows the lagging output dn peaking at 0.62 V of 1.71 V, and up reaching only 1.53 V, about 125 ps wide at half swing for a 100 ps lag. The set node `set_dn_n` is below half the supply for about 130 ps, and `rst` rises about 55 ps after it falls, so the reset loop itself still gives a pulse. The loss therefore lies in the three output inverters, whose last stage drives the pump's switch gates and the window, at 125 C and 1.71 V.

At the sign-off corners the minimum pulse is 108 ps at ff (1.89 V, -40 C), where the output stages are faster. A runt turns the pump's switches on only part of the way, so the pump bench and the window bench, which the detector drives, give no figures at `ff_hot_low`. The earlier runt at ss and ff is described in `pfd-runt-pulses.md`.

Two attempts were made in scratch copies of the pfd bench's runs, and neither is kept:

| Attempt | dn peak at `ff_hot_low` | `pfd_pulse_min` at `ss_cold` |
|---|---|---|
| none (the design) | 0.62 V | 192 ps |
| first two stages of up and dn, and the first stage of up_n and dn_n, at 1.5 times their width | 0.70 V | not run |
| high-threshold PMOS (`pfet_01v8_hvt`) for the two series pull-ups of `rst` | 0.79 V | 245 ps |

The second attempt makes the set node fall further before the reset starts. It widens the pulse at every corner, and at `ss_cold` it already reaches 245 ps of the 250 ps that `pfd_pulse_min` allows, while the output at `ff_hot_low` is still a runt. The minimum pulse therefore spans more than the row allows between these two crossings, unless the output stages get faster relative to the reset loop without moving the alignment of each output with its complement, which is open already. Any such change also moves the pump's net charge rows and the loop, which were not rerun here. The detector is unchanged and the case stays open.
