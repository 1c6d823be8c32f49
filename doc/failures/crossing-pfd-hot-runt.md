# Detector minimum pulse lost at fast process, 125 C and low supply

At `ff_hot_low` (ff devices, 1.71 V, 125 C) the pfd bench measures no dn pulse with the feedback 100 ps late. A scratch copy of that run shows the lagging output dn peaking at 0.62 V of 1.71 V, and up reaching only 1.53 V, about 125 ps wide at half swing for a 100 ps lag. The set node `set_dn_n` is below half the supply for about 130 ps, and `rst` rises about 55 ps after it falls, so the reset loop itself still gives a pulse. The loss therefore lies in the three output inverters, whose last stage drives the pump's switch gates and the window, at 125 C and 1.71 V.

At the sign-off corners the minimum pulse is 108 ps at ff (1.89 V, -40 C), where the output stages are faster. A runt turns the pump's switches on only part of the way, so the pump bench and the window bench, which the detector drives, give no figures at `ff_hot_low`. The earlier runt at ss and ff is described in `pfd-runt-pulses.md`.

A longer reset loop would widen the pulse at every corner, and `pfd_pulse_min` allows at most 250 ps, against 192 ps at `ss_cold` today. Stronger first and second output stages would move the alignment of each output with its complement, which is open already. Either change moves the pump's net charge rows and the loop, which were not rerun here, so the detector is unchanged and the case stays open.
