# Comparator clock ahead of both edges

With the edge stages added between r0 and its output buffer, the comparator clock still came from the first inverter's output through one output buffer and the clock inverter. The reference edge now passes the heavily loaded second inverter as well, so the clock rose 177 ps before `edge_ref` crossed mid-supply (scratch run of the delay pair at tt, band 3, vctrl 0.852 V, code 16). The comparator then resolved while both inputs were still low.

The clock is now taken from `ref_b`, behind both edge stages, through the first three output buffer stages and the clock inverter, and a matching inverter input sits on `del_b`. It rises 22 ps before `edge_ref` crosses mid-supply, on the lower part of both ramps, where the NMOS input pair turns on with whichever edge comes first.
