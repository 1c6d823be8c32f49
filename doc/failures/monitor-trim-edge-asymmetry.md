# Trim step differs between measurement and ring mode

The trim load first sat on the replica's p4, which at 800 MHz does not settle to the supply (it peaks at 1.63 V with trim low and 1.56 V with trim high, code 16). A larger load then lowers the peak, so the falling edge starts closer to mid-supply and the extra load hardly delays it. In measurement mode at tt (800 MHz, band 0, vctrl 1.0 V, code 16) the trim moved the rising edge by 18.7 ps and the falling edge by -0.6 ps. In ring mode the replica runs near 250 MHz and settles fully, so the same trim moved the rising edge by 24.7 ps, the falling edge by 22.2 ps, and `monitor_ring` read `delta_d_ps` = 30.9, about 65% above the rising step that the comparator uses.

Moving the trim behind one full-swing inverter (`del_b`) fixed the swing but not the edges. The ring passes the trim node once rising and once falling in each period, while the comparator sees only the rising edge, so the two steps must be equal. They were equal only at one PMOS to NMOS ratio and one corner. With a ratio of 2 the rising and falling steps were 16.6 and 12.9 ps at tt, with 2.6 they were 13.3 and 13.1 ps at tt, and the rings of the `replica` bench then put the ring's step 13.3% above the comparator's at ff (scratch runs and `signoff sim ... replica --corner ff`, schematic). Those rings now run in the `replica_ring` bench through `make monitor`.

The trim and centring loads are now split over two equal loaded inverters in series (`del_a`, `del_b`), so the comparator's edge passes one of them rising and the other falling, as each ring edge does. The ring's step then follows the comparator's to first order at every corner, whatever the ratio. Scratch runs of the delay pair gave a rising step of 18.4 ps against a falling one of 17.9 ps at tt, and 10.5 against 9.6 ps at ff.
