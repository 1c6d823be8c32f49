# Mismatch bench over its CPU budget

The `phases` bench runs once per mismatch sample, 30 runs at the typical corner, where the sign-off takes its mismatch samples. It was planned for 90 runs, 30 at each corner, in about 12 CPU-minutes, 8 s a run. Each run is one ngspice process that searches the band and then vctrl with `alter`, so the netlist is read once and keeps its mismatch. At tt the 30 runs took 9.3 CPU-minutes, about 18 s each (`signoff sim signoff/quad_dll.toml phases --corner tt -j 1`), so 90 runs would have needed about 28 CPU-minutes.

Reading the netlist with mismatch takes about 7 s of that, before any analysis. That would have been 10.5 CPU-minutes for 90 runs, nearly the whole planned budget. A run then takes 5 to 7 transients: codes 0 and 1 give the step of one band code, a guess and its neighbour close the band, and two or three secant steps bring the delay within 1 ps of one period.

We cut what we could without moving the figure. The time step is a fiftieth of a period, which moves the stage delays relative to each other by about 0.2 ps against a two-hundredth. Band points settle 4 cycles and lock points 5. On one sample at tt, against an 8-cycle settle at the same step, the first stage was 3.7 ps short after 3 cycles, 0.8 ps after 4 and 0.05 ps after 5. Loading the taps with `tap_load` alone, rather than whole buffers with 50 fF, was tried too, and it hid the buffers' own mismatch (`phases-buffers-left-out.md`). With the buffers the 30 runs at tt took 4.6 CPU-minutes on a quiet machine, 6 to 11 s each.

Since the sign-off takes the samples at the typical corner alone, the bench fits within the planned 12 CPU-minutes. Fewer points would need a band guess that depends on the band plan, and a shorter settle moves the figure.
