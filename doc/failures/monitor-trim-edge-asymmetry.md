# Trim step differs between measurement and ring mode

The trim load sat on the replica's p4, which at 800 MHz does not settle to the supply (it peaks at 1.63 V with trim low and 1.56 V with trim high, code 16). A larger load then lowers the peak, so the falling edge starts closer to mid-supply and the extra load hardly delays it. In measurement mode at tt (800 MHz, band 0, vctrl 1.0 V, code 16) the trim moved the rising edge by 18.7 ps and the falling edge by -0.6 ps. In ring mode the replica runs near 250 MHz and settles fully, so the same trim moved the rising edge by 24.7 ps, the falling edge by 22.2 ps, and `monitor_ring` read `delta_d_ps` = 30.9. The comparator uses rising edges only, and against the 18.7 ps rising step at the replica output the ring reading was about 65% high.

The trim now sits on `del_b`, the output of the second full-swing inverter behind the replica, whose swing is complete in both modes (see the note on the replica offset). The ring passes the trim node once rising and once falling in each period, while the comparator sees only the rising edge, so the inverter driving `del_b` must move both edges alike. With its PMOS twice its NMOS the rising step was 16.6 ps and the falling step 12.9 ps at code 16 (tt, band 3, vctrl 0.852 V, scratch copy of the front end), which would have read 11% low. At 2.6 times the steps were 13.3 and 13.1 ps, and that ratio is kept.
