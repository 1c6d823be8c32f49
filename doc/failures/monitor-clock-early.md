# Comparator clock ahead of both edges

With the edge stages added between r0 and its output buffer, the comparator clock still came from the first inverter's output through one output buffer and the clock inverter. The reference edge now passes the heavily loaded second inverter as well, so the clock rose 177 ps before `edge_ref` crossed mid-supply (scratch run of the delay pair at tt, band 3, vctrl 0.852 V, code 16). The comparator then resolved while both inputs were still low.

The clock is now taken from `ref_b`, the last edge stage, through three inverters like the edge buffer's, and matching gate loads sit on `del_b`. In scratch runs of the final delay pair it rose 37 ps (tt) and 28 ps (ff) before `edge_ref` crossed mid-supply, on the lower part of both ramps, where the NMOS input pair turns on with whichever edge comes first. The decision thresholds fitted to the tt run's decisions lie within 3% of the ring's trim step apart (`doc/failures/monitor-ff-reading-high.md`), so the early clock costs no accuracy there.
