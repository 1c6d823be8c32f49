# Output duty low with the corrector frozen through acquisition

The corrector now settles once with the detector held, freezes 12 cycles before the release and runs one logic cycle in sixteen after lock, so after lock it corrects about a sixteenth as fast as it settles. The `loop` bench measures the outputs' duty over the 20 cycles before its end, 24 cycles after lock detect, where the slow corrector has hardly moved. Whatever the duty is at the freeze, and whatever moves it while frozen, therefore reaches the `duty` row. At tt with 40% input the outputs read 46 to 47%, against 48 to 52% and against 49.9 to 50.3% when the corrector ran through acquisition. The row was met before, so this design is not ready on it.

The runs below are `signoff sim signoff/quad_dll.toml loop --corner tt --at freq_mhz=800 --at duty_in_pct=40 --at phase_error_deg=-30,30` (schematic), with copies of the run's deck that saved the corrector's nodes.

1. Sensing the detector's buffered reference, freeze with the resistor's far end on a `ref` with a 20 um square capacitor: 43.6 to 45.8%. The operating point left `ref` at 1.03 V, the large capacitor recovered over about 80 ns, and vctl followed it down through the freeze.
2. Freeze onto the separate `park` node and the clock started at its mean: 43.5 to 45.4%. The operating point, taken before the logic's reset, left `sum` and `ref` at 1.4 V, and `ref` was still 1.08 V when the corrector was let go, so it did not settle before the freeze.
3. The same with `sum` and `ref` started at half of vdd: 46.1 to 47.0%. Three things remain. The corrector's control ripples by about 30 mV a cycle while it runs, and the threshold adjuster samples it at each edge, so the freeze, which holds vctl at whatever point of the ripple it falls on, stepped ck_in's duty by -1.8% (the `dcc` bench prints this as `freeze_step_pct`, -0.9% at tt with 40% input). The duty still crept by about -1% over the 60 ns of the freeze while vctl fell by 7 mV, which the `dcc` bench with a stopped tap does not show. And ph0 sits about 0.9% below the sensed reference, which the corrector does not see.

Scratch runs of the `dcc` bench tried to remove the step. An RC filter between the integrator and the control device (50 kohm, 4 um square) changed it to +0.9%, because the held level, not the ripple at the edges, sets it. A split input resistor with a 3 to 4.5 um square capacitor at its middle cut the step to 0.1 to 0.2% at tt but brought back the limit cycle at ss with 40% input (settling 86 ns, a -8% step), and the PDK's resistor model reported an expression out of range at tt. A twice larger integrating capacitor gave -1.4% at tt and 45 to 54 ns of settling.

The run of `make convergence` (tt, 40% input, -30 degrees) shows the drift going on after lock: over 200 cycles after lock detect, at 200 steps a cycle, the outputs' duty fell from about 46% to 38 to 40% and the phase error grew to 14 ps, so the one logic cycle in sixteen that the corrector runs after lock does not hold its control against it.

The row is left at its best figure from these runs. The next step is a freeze that holds the control's average rather than its instant value, for example a sample of the filtered control taken over whole cycles, or an integrator input that carries no ripple and is stable at ss.

## Fix

The corrector now runs at its own speed again once lock is declared, and stays frozen only from the freeze before the release until lock. On the drawn line at tt (`signoff sim signoff/quad_dll.toml loop --corner tt --at freq_mhz=800 --at duty_in_pct=40,60 --at phase_error_deg=-30 --at search=0`, extracted line) the outputs read 49.7 to 50.2% with a hold error of 6.8 to 8.0 ps and lock in 32 cycles, against 47.2 to 49.3% and 7.1 to 10.0 ps with one logic cycle in sixteen after lock. The corrector therefore still moves ck_in's rising edge inside the loop's bandwidth once locked, which the design review asked to avoid, so that part of the fix stays open until the freeze holds the control's average.

## Freeze retimed to the sensed edge

With the line bias that holds the loop gain at ss, the step at lock is what keeps the ss rows open: three cycles after lock detect the error swings to about +23 ps and then to -29 ps, and decays over about 15 cycles. We tried retiming the freeze inside the corrector with a flip-flop clocked by its sensed edge, so that the freeze and its end fall at the same point of the control's ripple and the control resumes where it stopped (scratch copy, not in the design). In the `dcc` bench the step at the freeze moved to -0.37, -0.37 and -0.05% at tt and +1.95, +0.50 and -0.26% at ss (40, 50 and 60% input), against -0.80, -0.45, -0.07% and +0.10, -1.18, -1.83% before. In the `loop` bench at ss, 800 MHz, 40% input and -30 degrees the hold error was 25.4 ps against 29.5 ps, with the error going -34, +25 and then -25 ps after lock detect, and at tt and 600 MHz with +30 degrees 8.7 ps against 9.9 ps (`signoff sim signoff/quad_dll.toml loop`, extracted line). The swing after lock stays, so a freeze at one point of the ripple is not enough. A likely reason is that the running corrector applies the ripple's value at each edge, which no single frozen level matches for both edges.
