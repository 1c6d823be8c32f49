# Replica slower than the main line at every centring code

The trim and centring capacitors, the ring inverter and the wire to the front end all sat on the replica's p4 and could only add load there, so the replica delay stood above one period at every code. In a scratch run of the monitor in measurement mode at tt (800 MHz, band 0, vctrl 1.0 V), the main line measured 1256 ps from t0 to p4 while the replica measured 1323 ps from r0 to its output with trim low and code 0, and 1414 ps at code 31. The comparator therefore saw r0 lead on every cycle, and no code brought d1 and d2 to either side of T.

We moved the whole trim network behind two full-swing inverters on the replica output (`del_a`, `del_b`) and gave r0 two inverters of the same kind and load on its way to the comparator (`ref_a`, `ref_b`), with the centring bank copied on `ref_b` and held near mid-scale. The replica's p4 now carries exactly the main line's p4 load (the tail stage and one buffer input), and the path difference is set by the bank alone. The `replica` bench measures the result at the ends of the search's codes.
