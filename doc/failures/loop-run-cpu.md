# Loop runs far over their CPU budget

A `loop` run at tt was planned at about 3 CPU-minutes for about 600 devices. The first full deck has about 1100 transistors, because the idle monitor carries a complete replica line with its tap loads and a static 10-bit counter, and it took over 20 minutes on a loaded machine. ngspice's own counters (16 cycles of the deck without the monitor) showed about 235 time points a cycle, set by the 200-steps-a-cycle limit, 3.3 Newton iterations a point and almost all of the time in device evaluation. ngspice also cuts trtol to 1 when XSPICE devices are present, but the time step was already bound by the step limit, so restoring it gained 3%.

We took out what the simulation did not need to repeat. The taps that drive no output (t0_n, n1 to n3 on the main line, six taps of the replica) are loaded by `tap_load`, the first inverter of an output buffer, and the last stage of each line is loaded by `stage_load`, the input half of a stage. The loop deck runs with device bypass and a relative tolerance of 2e-3, which cut iterations by about 14% and device evaluations of the idle monitor by about 18% in 12-cycle trials. The run is still above 5 CPU-minutes, which stays an open item.
