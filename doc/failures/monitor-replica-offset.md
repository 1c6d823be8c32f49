# Replica slower than the main line at every centring code

This one is open. The trim and centring capacitors, the ring inverter and the wire to the front end can only add load to the replica output, so the replica delay sits above one period at every code. In a scratch run of the monitor in measurement mode at tt (800 MHz, band 0, vctrl 1.0 V), the main line measured 1256 ps from t0 to p4 while the replica measured 1323 ps from r0 to its output with trim low and code 0, and 1414 ps at code 31. The comparator therefore saw r0 lead on every cycle, and no code brings d1 and d2 to either side of T.

The centring code works as intended on rising edges (about 2.9 ps a step) and the trim step is 18.7 ps, so the fix is to give the main line's p4 a matching fixed load, or to move the whole trim network behind a buffer that both comparator paths share in kind. The second option is described in the note on trim edge asymmetry.
