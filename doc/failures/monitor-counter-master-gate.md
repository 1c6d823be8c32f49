# Event counter stuck at zero

The first cut of `event_counter` never counted. A scratch run of the `event_counter` bench at tt with 13 pulses read `count = 0`. The master's input transmission gate had the gate and source terminals of both devices swapped, so the master node was fed through a device whose gate sat on `qb` and only reached about 1.0 V. The master output then stayed near mid-supply, and when the slave opened it was pulled back to the slave's old state.

We connected the gate to the clock and the source to `qb`, and also lengthened both feedback inverters to 0.5 um and widened the master's stacked pull-down, so the forward path wins while the clock and its local complement overlap. The same run then read 13, and the full bench reads 700 before and after the 2 us hold (tt, and ff at 125 C).
