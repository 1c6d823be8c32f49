# emmer-quad

emmer-quad is the receive clock of a forwarded-clock chiplet link in SKY130 at 1.8 V. A delay-locked loop holds a line of four equal current-starved stages at exactly one period of the 600 to 800 MHz forwarded clock, so the four stage outputs give the 0, 90, 180 and 270 degree phases that clock quarter-rate samplers at 3.2 Gb/s. A replica of the line serves a built-in monitor that measures the clock's period jitter by the two-delay lead/lag technique (Huang and Huang, "A Low-Cost Jitter Measurement Technique for BIST Applications", section 2), so that every die can screen its own clock.

```
clk_p/n -> clock_rx -> dcc -> ck_in -> delay_line: splitter, dummy stage (t0), 4 stages (p1 p2 p3 p4)
                        ^       |              |                               |
                        |       |              +-> out_buffer -> pfd ref       +-> out_buffer -> ph90 ph180 ph270 ph0
                        |       |                                pfd fb <-------------------------------- ph0
                        |       |                  pfd up/dn -> charge_pump -> vctrl (MIM) -> line_bias -> vbn, vbp
                        |       |                  pfd up/dn -> lock_window -> early, late, stall -> dll_ctrl
                        |       |                                vctrl_window -> low, high -> dll_ctrl
                        +-------|-- average of ph0 against half of vdd
                                +-> tspc_div4 -> clk_logic -> dll_ctrl (SystemVerilog)
                                +-> monitor: mux, replica delay_line, trim load, strongarm, event_counter, ring divider
bias (beta multiplier with start-up) -> every current reference
```

The circuits are hand-written SPICE subcircuits in `circuits/`, one block a file, on the PDK's devices under `$PDK_ROOT`. The control logic is synthesisable SystemVerilog in `rtl/` (registers in `doc/registers.md`), which runs inside the transistor simulation through ngspice's `d_cosim` and Icarus, and in its own cocotb bench around the phase-domain model `quad_dll/model.py` (`doc/model.md`). `benches/` holds the ngspice decks and the scripts that drive them, `quad_dll/` the Python measurement code, `signoff/` the sign-off configuration and the list of open items, and `doc/` the design review table, the failure notes and the plots.

## Results

Every transistor figure below is from the schematic (no block is drawn yet), and every figure comes from the `signoff run signoff/quad_dll.toml` that `.ci/run` made on this version in a fresh clone. The `loop` bench runs the whole IP on transistors with the logic in Icarus; the `model` rows come from the phase-domain model with its parameters measured by block decks at the same corner. The limits are the specification's.

| Figure, 800 MHz unless noted | tt | ss | ff | Limit |
|---|---|---|---|---|
| Largest phase error over the last 20 cycles (schematic) | 6.3 to 7.7 ps (met) | 8.5 to 46.5 ps, one run rejected for its start and one with no start | 10.2 to 13.5 ps | 10 ps |
| The same at 600 MHz (schematic) | 8.2 to 13.7 ps | 8.3 to 11.3 ps | 31.9 to 34.6 ps, lock not declared at -30 degrees | 10 ps |
| Quadrature error, each spacing (schematic) | -0.89 to +0.79 degrees | -1.17 to +1.93 degrees | -0.82 to +0.80 degrees | 3 degrees |
| Output duty, 40 and 60% input (schematic) | 49.9 to 50.3% | 49.8 to 50.8% | 49.6 to 50.2% | 48 to 52% |
| Clock cycles from the detector's release to lock detect (schematic) | 32 to 48 | 32 to 48 | 32 to 48 | 40 cycles |
| Supply power in lock, monitor idle (schematic) | 4.91 to 4.94 mW (met) | 4.38 to 4.39 mW | 5.42 to 5.47 mW | 5 mW at tt |
| Band set between the window thresholds (schematic, `bands`) | 271 to 1416 MHz, overlap 69% | 208 to 1067 MHz, overlap 45% | 364 to 1925 MHz, overlap 83% | 570 to 840 MHz, 20% |
| Quadrature error under mismatch, mean plus 3 sigma of 30 samples (schematic, `phases`) | 4.57 degrees (met) | not run, the mismatch rows run at tt | not run | 5 degrees |
| Loop bandwidth at 600, 700, 800 MHz (model) | 31.7, 29.4, 28.8 MHz | 23.0, 21.5, 18.9 MHz | 40.1, 40.9, 34.9 MHz | 15 to 50 MHz |
| Cold start to lock at 600, 700, 800 MHz (model) | 0.93, 0.49, 0.28 us | 0.54, 0.30, 0.13 us | 1.31, 0.82, 0.58 us | 20 us |
| Added random jitter, estimate from slow-corner `.noise` (model) | | 1.57, 1.37, 1.36 ps | | 2 ps at ss |
| Model against transistors after a 30 degree step (`model_check`) | 39.7% | 104.2% | 24.5% | 20% |

The loop now locks inside its window at every corner, the duty-cycle corrector holds every output within 0.8% of 50%, and the quadrature error is under 2 degrees everywhere. Two things keep the loop rows open. After the release the loop overshoots and rings for about ten cycles, so lock is declared late in some runs and the phase error comes near or over 10 ps (`doc/failures/loop-overshoot.md`). At ss the runs with a +30 degree start either lose the 40% input pulse in the line or start more than 2 degrees from the asked error, and the bench rejects them. At ff the pump's pulsed up and dn charges still differ, and the loop does not settle at 600 MHz. The gain per cycle spans 0.14 to 0.34 over the corners, because the line's delay gain at lock spans about 2.4 to 1, so the bandwidth row is met without the whole set lying in 0.2 to 0.3. The model takes the pump's current at 100 ps of lead, where the pump gives about a quarter less charge per ps than near lock, so the loop's small-signal bandwidth lies above the model's figures (`review-model-small-signal-gain`). The added jitter (met) sums the line, bias, pump and buffers, as the row asks, and leaves out the receiver and the corrector. These and the other open rows are listed with their reasons in `signoff/pending`.

Only `SIGNOFF PASS` is signed off. The last `signoff run` of CI ends `SIGNOFF OPEN`, because the rows and parts in `signoff/pending` are still open. CI prints that list.

![Lock transient](doc/plots/lock_transient.png)

The plot is the run at tt, 800 MHz, 40% input duty and a -30 degree start from the sign-off run (schematic).

## Power by block

The `power` bench runs the whole IP in lock with each block on a supply of its own, and its sum agrees with the `loop` bench's `power_mw` within 0.5%. The figures below are from `signoff sim signoff/quad_dll.toml power --corner tt` (800 MHz, 40% input duty, monitor idle, drawn line's extraction, every other block from its schematic). `doc/power.md` gives the bench, the figures before the last power cuts and the cuts themselves.

| Block | Power at tt (mW) |
|---|---|
| Receiver | 0.080 |
| Corrector | 0.227 |
| Line, main | 1.398 |
| Line bias | 0.524 |
| Output buffers, four phases with 50 fF each | 1.142 |
| Reference buffer with its 50 fF | 0.295 |
| Complement tap loads | 0.056 |
| Detector | 0.354 |
| Pump | 0.359 |
| Lock window | 0.183 |
| vctrl window | 0.079 |
| Divider | 0.035 |
| Bias | 0.040 |
| Monitor, idle | 0.022 |
| Sum | 4.791 |

## Run cost

One `loop` run costs 4.4 to 6.0 CPU-minutes at tt, 3.8 to 5.5 at ss and 6.4 to 8.5 at ff, and a run that is repeated for its start up to 8.9. The whole sign-off run took 195 CPU-minutes and 27 minutes, close to the 200 that CI allows. These are from the `.ci/run` of this version in a fresh clone on eight cores, where several runs share the machine. The 4 CPU-minutes a loop run that CI allows are exceeded in most runs, which is listed as `cpu-loop-run`. The bench stops 24 cycles after lock detect and steps at most 50 times a cycle with KLU and `trtol` restored, and `make convergence` compares that with 200 steps a cycle over 200 cycles (`doc/loop_convergence.md`).

## Tools

The project needs the sign-off command `signoff`, which runs the benches at every corner of the specification and judges each figure. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. It also needs ngspice 45 with XSPICE and `d_cosim`, Icarus Verilog 13, Yosys with `read_slang`, GNU make and Python 3 with `venv`; cocotb is among the pinned Python packages. The PDK is SKY130 (`sky130A`) under `$PDK_ROOT`. The Python packages are pinned in `requirements.txt` and installed into `build/venv`.

## Getting started

On a fresh machine with the tools above, two commands do the main work:

```
make loop    # the closed loop on transistors at the typical corner, and doc/plots/lock_transient.png
make test    # builds the logic and the Python environment, then runs the tests
```

`make signoff` runs the whole sign-off, and `make convergence` the step and run-length comparison of the loop bench. `.ci/run` installs what it needs, builds everything, runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints the CPU time of each sign-off run and of each `loop` run.

## How the loop bench starts

The `loop` bench starts every run from a preset band code and control voltage. Its script first measures the line alone (`benches/line_delay.sp`) and takes the first band, counting from band 0 as the logic's search does, whose delay at 0.75 V reaches one period, then the `vctrl` that puts the feedback edge the asked number of degrees from the reference. It then runs the whole IP on transistors (`benches/loop.sp`) with the logic in Icarus, and measures the written waveforms with `quad_dll/measure.py`.

The logic starts in direct mode at that band. After a 3 ns reset it waits four logic cycles for the bias with the preset applied, then six more in the settle state, and then releases the detector. The duty-cycle corrector runs through both waits. The bench holds `vctrl` on an ideal source through a switch that opens at the release, and trims that source three times before the release by the measured lag, because the line in the loop does not give exactly the delay of the line alone. A run whose start error at the release is more than 2 degrees from the one asked fails. The run stops 24 cycles after lock detect, or after 110 cycles without lock. Lock time is counted from the release.
