# Trim step differs between measurement and ring mode

This one is open. The trim load sits on the replica's p4, which at 800 MHz does not settle to the supply (it peaks at 1.63 V with trim low and 1.56 V with trim high, code 16). A larger load then lowers the peak, so the falling edge starts closer to mid-supply and the extra load hardly delays it. In measurement mode at tt (800 MHz, band 0, vctrl 1.0 V, code 16) the trim moved the rising edge by 18.7 ps and the falling edge by -0.6 ps. In ring mode the replica runs near 250 MHz and settles fully, so the same trim moved the rising edge by 24.7 ps, the falling edge by 22.2 ps, and `monitor_ring` read `delta_d_ps` = 30.9 (the slower edge also delays the ring inverter). The comparator uses rising edges only, and against the 18.7 ps rising step at the replica output the ring reading is about 65% high.

A fix that keeps the front end ports would need a stage whose swing is complete in both modes. The candidate is a full-swing inverter pair behind p4 that carries the trim and centring load and feeds both the edge buffer and the ring inverter, with an identical pair at a fixed mid-scale load between r0 and its edge buffer, so the fixed offset cancels as well.
