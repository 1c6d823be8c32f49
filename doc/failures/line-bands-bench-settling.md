# Bands bench: delays read before the line had settled

The `bands` bench measures the four-stage delay of the line alone at each band code and control voltage, with the clock set near the frequency that the line reaches there. Its first version stepped the clock period and vctrl through the four operating points of a band in one transient, four cycles each, and read the edge that entered two cycles before each step. On the line with the narrow bank switches (band 0, ss, 1.157 V) that read 1,105 ps, while a run of twelve edges settled at 970 ps. The first edges after the operating point are slow, and at a clock near the line's own period the third edge was still 14% long. A second version kept one transient per band and gave each later point three cycles after its step of vctrl. It read 3 to 5% short against separate runs, because vctrl reaches the stages through `line_bias`, whose nodes settle over several nanoseconds.

Each operating point now has its own transient from the circuit's operating point, inside one ngspice session for all points, and the fifth clock edge is measured. Against twelve edges it is within 0.4% (ss, band 0, 0.60 and 0.83 V). Once settled, the delay moves by under 1% for a clock 15% off the line's own period, so a point is rerun only when its clock is further off than that.

Two shortcuts were tried for run time and dropped. With `reltol=2e-3` and `bypass=1`, as in the loop deck, one point at ff (band 1) read 1,342 ps against 1,309 ps with the default tolerances, 2.5% off. With the full output buffers and their 50 fF loads on the taps the delays matched those with `tap_load` on every tap to within 0.2% at ff (four points of band 0), but the buffers took more than half of the run time, so the bench loads every tap with `tap_load`.
