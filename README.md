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
                        +-------|-- average of the detector's reference against half of vdd
                                +-> tspc_div4 -> clk_logic -> dll_ctrl (SystemVerilog)
                                +-> monitor: mux, replica delay_line, trim load, strongarm, event_counter, ring divider
bias (beta multiplier with start-up) -> every current reference
```

The circuits are hand-written SPICE subcircuits in `circuits/`, one block a file, on the PDK's devices under `$PDK_ROOT`. The control logic is synthesisable SystemVerilog in `rtl/` (registers in `doc/registers.md`), which runs inside the transistor simulation through ngspice's `d_cosim` and Icarus, and in its own cocotb bench around the phase-domain model `quad_dll/model.py` (`doc/model.md`). The delay line is drawn by a short gdstk script (`layout/delay_line.py`), and the sign-off runs of `signoff/` simulate its extracted layout. The figures at the crossings of the operating ranges (`doc/crossings.md`) come from the schematic line, which runs faster than the drawn one, unless a row there names the extracted line. `benches/` holds the ngspice decks and the scripts that drive them, `quad_dll/` the Python measurement code, the phase-domain model and the monitor's host driver (`quad_dll/driver.py`), `flow/` the OpenROAD flow of the logic, `signoff/` the sign-off configurations and the list of open items, and `doc/` the datasheet, the design review table, the failure notes and the plots.

## Results

The figures below come from `.ci/run` of this version in a fresh clone (`signoff run signoff/quad_dll.toml`, one job a core), and two CI runs of it, before and after the last change to the open items, gave the same figures. The delay line is its extracted layout in every bench of the table, and every other block its schematic with estimated wire loads. The `loop` bench runs the whole IP on transistors with the logic in Icarus, at 100 steps a cycle, and the `model` rows come from the phase-domain model with its parameters measured by block decks at the same corner. Random jitter is an estimate from `.noise` analyses combined in the model. The limits are the specification's.

| Figure, 800 MHz unless noted | tt | ss | ff | Limit |
|---|---|---|---|---|
| Largest phase error over the last 20 cycles, 40 and 60% input (loop) | 2.89 to 3.69 ps (met) | 6.25 to 7.77 ps (met) | 4.94 to 5.46 ps (met) | 10 ps |
| The same at 600 MHz (loop) | 7.31 and 8.22 ps (met) | 13.09 and 12.58 ps | 7.58 and 6.86 ps (met) | 10 ps |
| Clock cycles from the detector's release to lock detect (loop) | 36 (met) | 36 (met) | 36 (met) | 40 cycles |
| Quadrature error, each spacing (loop) | -0.20 to +0.33 degrees (met) | -0.43 to +0.83 degrees (met) | -1.30 to +0.90 degrees (met) | 3 degrees |
| Output duty, 40 to 60% input (loop) | 48.9 to 49.8% (met) | 48.9 to 49.6% (met) | 49.0 to 50.1% (met) | 48 to 52% |
| Supply power in lock, monitor idle (loop) | 4.90 mW (met) | | | 5 mW at tt |
| Lock through the logic's band search from band 0, 40% input, +30 degrees (loop) | locked, 2.90 ps (met) | locked, 7.47 ps (met) | locked, 2.27 ps (met) | own rows, 10 ps |
| Quadrature error at the outputs under mismatch, mean plus 3 sigma of 30 samples (`phases`) | 4.26 degrees (met) | not run, the mismatch rows run at tt | not run | 5 degrees |
| Replica minus main line at centring codes 1 and 63 (`replica`) | -53.6 and +56.9 ps (met) | -43.3 and +47.3 ps (met) | -50.4 and +57.8 ps (met) | own rows, -36 and +36 ps |
| Trim step d2 - d1 at code 32 (`replica`) | 21.3 ps (met) | 18.7 ps (met) | 20.4 ps (met) | own rows, 17 to 23 ps |
| Largest centring step, and the largest and smallest against the mean (`replica`) | 1.94 ps, 111% and 99% (met) | 1.49 ps, 103% and 98% (met) | 1.99 ps, 117% and 93% (met) | own rows, 2.3 ps, 125% and 50% |
| Ring's trim step against the path's (`replica`) | -0.15% (met) | +0.90% (met) | +0.03% (met) | own rows, 2% |
| Band set between the window thresholds (`bands`) | 259 to 1244 MHz, overlap 89% (met) | 209 to 951 MHz, overlap 81% (met) | 337 to 1655 MHz, overlap 93% (met) | 570 to 840 MHz, 20% |
| Loop bandwidth at 600, 700, 800 MHz (model) | 33.6, 32.9, 46.8 MHz (met) | 24.4, 28.5, 23.1 MHz (met) | 27.7, 24.9, 33.6 MHz (met) | 15 to 50 MHz |
| Loop gain a cycle near lock at 600, 700, 800 MHz (model) | 0.214, 0.183, 0.216 | 0.163, 0.162, 0.125 | 0.190, 0.155, 0.170 | |
| Overshoot after a release at 600, 700, 800 MHz (model) | 2.5, 1.2, 4.9% | 0.5, 0.7, 0% | 0, 0, 0.3% | own aim 5% |
| Cold start to lock at 600, 700, 800 MHz (model) | 0.41, 0.13, 0.12 us | 0.15, 0.13, 0.12 us | 0.84, 0.35, 0.14 us | 20 us |
| Added random jitter at 600, 700, 800 MHz, estimate from slow-corner `.noise`, every block from the pads to the phases (model) | | 1.88, 1.49, 1.13 ps (met) | | 2 ps at ss |
| Model against transistors after a 30 degree step (`model_check`) | 5.95% (met) | 4.27% (met) | 6.35% (met) | 20% |
| Worst setup and hold slack of the routed logic, slow and fast corners with a 5% derate (`flow`) | +0.136 ns, +0.058 ns (met) | | | 0 ns |
| Routing violations and power of the routed logic in lock (`flow`) | 0, 0.695 mW (met) | | | 0, 5 mW |

The loop locks at every corner within 36 cycles, every row of the model is met at every corner, and every loop row at 800 MHz is met at every corner, the search path at ss among them. With the low-threshold receiver and corrector the corrector's step when it is let go at lock no longer keeps ss with 40% input above 10 ps (6.25 to 7.77 ps against 10.7 to 12.0 before), but at 600 MHz it still does at ss (12.58 and 13.09 ps). That step comes from the point of the corrector's control ripple that the freeze holds. The ripple is the threshold adjuster's kick through the control device, so a filter of the sensed tap cannot remove it, and a corrector ten times slower in lock met the hold error at ss but left the outputs' duty at 47 to 48% (`doc/failures/clock-dcc-input-filter.md`, `doc/failures/loop-corrector-freeze-duty.md`). Under mismatch the output phases read 4.26 degrees at tt against 5, with the output buffers' first NMOS at 0.8 by 0.3 um. With the minimum device there they read 9.49 degrees, because that device, driven by the line's slow tap edge, gave each buffer 6 to 8 ps rms of delay, which the bench had missed by judging the line's taps (`doc/failures/phases-buffers-left-out.md`). The pump's net charge at the minimum pulse and the total power with the logic (5.60 mW) are open too. Every open row and part is in `signoff/pending` with its reason.

Only `SIGNOFF PASS` is signed off. `signoff run signoff/delay_line.toml` ends `SIGNOFF PASS`: the drawn line has no DRC error in either deck, matches its schematic, and its band 0 reaches 951 MHz at ss, in this version's `.ci/run` (5.6 CPU-minutes, 2.9 minutes wall with one job a core). The last line of `signoff run signoff/quad_dll.toml` in this version's `.ci/run` is `SIGNOFF OPEN`, because the items in `signoff/pending` are open. CI prints that list.

![Lock transient](doc/plots/lock_transient.png)

The plot is `make loop` on this version, at tt, 800 MHz, 40% input duty and a -30 degree start (`loop` bench, extracted line).

## The drawn delay line

The line is drawn as one stage cell placed five times after the splitter, with the tail load at the end (82.6 by 60.4 um). Each stage holds two lanes mirrored about one ground rail, with the band capacitors in columns over their switches. It passes the kit's KLayout deck and Magic's full rules with no error and matches its schematic in Magic and Netgen (`signoff run signoff/delay_line.toml`). The sign-off's decks do not check how far the n+ and p+ implants enclose diffusion and tap (rules nsd.5a and psd.5a, 0.125 um), so `layout/implant_check.py` checks that in `make test`, and finds no violation. The tap rows under the rails end flush with each cell's edges, so their implants reach 0.125 um past the line's two ends. The drawing adds about 4 fF of wiring to each inner node and 8 fF to each output, and an open band switch leaves its capacitor's bottom plate and tab on the node, so the drawn line is about a quarter slower than the schematic was. Its switching pairs were widened by half to keep band 0 above 840 MHz at ss (`doc/failures/layout-band-high.md`). A planted fault, a band switch drawn without its drain contact, is caught by LVS.

![Delay line layout](doc/plots/delay_line_layout.png)

![Tuning curves of the drawn line](doc/plots/tuning_curves.png)

The tuning curves are the `bands` bench of `signoff/delay_line.toml` on the extracted layout at each corner, the frequency that each band locks to at the window's low edge, mid-window and high edge. The shaded band is 570 to 840 MHz.

## The jitter monitor

The monitor checks each edge of `ck_in`, taken through a replica of the locked line, against the edge before it, delayed by the replica at T - 10 ps (trim low) and at T + 10 ps (trim high). The delayed path and the comparator's reference path each end in two stages starved from the line's own `vbn` and `vbp`, with a copy of the line's band bank, so a femtofarad on them costs the same share of the locked period at every corner. The trim switches a MIM and a small starving branch on the delayed stages, whose corner trends oppose, and the six-bit centring code switches 1 to 32 minimum unit switches on each of them. The logic searches the code from 32 with windows of 64 comparisons in each trim state until n1 + n2 lies within 54 to 74, counts n1 and n2 over 1,000 comparisons each, closes each delay into a ring for Delta d, and screens on n2 - n1 >= D_MIN (`doc/registers.md`), which holds for a pair off centre.

The `replica` bench holds the replica and the main line on one control voltage with a clean clock, steps through the centring code's carries in both trim states, and then closes the ring at code 32 and fits each ring period over at least 40 cycles. Its rows are the project's own and run at every corner in CI. The figures below are from `signoff sim signoff/quad_dll.toml replica --corner tt,ss` and `--corner ff` on this front end (extracted lines, schematic front end):

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| Trim step d2 - d1 at code 32 | 21.3 ps | 19.6 ps | 19.7 ps | 17 to 23 ps |
| Mean centring step, code 1 to 63 | 1.74 ps | 1.49 ps | 1.60 ps | |
| Largest centring step | 1.92 ps (31 to 32) | 1.54 ps (47 to 48) | 1.85 ps (62 to 63) | 2.3 ps, 125% of the mean |
| Smallest centring step | 1.72 ps (2 to 3) | 1.45 ps (1 to 2) | 1.50 ps (3 to 4) | 50% of the mean |
| Replica minus main line at codes 1 and 63 | -53.6, +56.9 ps | -44.9, +48.6 ps | -47.7, +54.1 ps | -36 and +36 ps |
| Ring's trim step against the path's | -0.65% | +0.20% | +0.52% | within 2% |

The tt column comes from `signoff sim signoff/quad_dll.toml replica --corner tt` with this version's output buffers, whose longer first NMOS is copied on the replica's taps. The heavier taps lock the lines at a higher `vctrl` (0.841 against 0.819 V), so the trim step fell from 22.1 to 21.3 ps and the reach from -55.3 and +58.7 ps. The ss and ff columns were not rerun on these buffers.

Before the starved stages the trim step was 18.5 ps at tt, 31.0 ps at ss and 10.6 ps at ff (`doc/failures/monitor-front-process-steps.md`).

Under mismatch the replica and the main line share one bias (`make monitor-mismatch`, `doc/monitor_mismatch.md`). Over ten seeds at tt and ten at ff, on the starved front end with separate unit switches, replica minus main line at code 32 was 20.8 ps rms at tt and 16.8 ps at ff, every die was covered, and the worst die at tt came within 6 ps of the reach (-53.1 against -59.2 ps). A front-end memory bench (`make monitor-memory`, `doc/failures/monitor-period-memory.md`) shows that neither the multiplexer nor the splitter remembers the previous period, and the path ahead of the comparator carries the same share of it at tt and ff.

The `monitor` bench (`benches/monitor.py`) runs the multiplexer, the replica line, the front end and the StrongARM comparator on a clock with seeded Gaussian period jitter through a 100 ohm source. Each run seeds its jitter from the corner, sigma, mismatch seed and repeat. It searches the centring code as the logic does, makes 1,000 comparisons in each trim state, fits each state's decision threshold against the injected periods, closes each delay into a ring fitted over at least 40 cycles, and hands the counts to the host driver. It prints the spacing of the fitted thresholds against the ring's Delta d (`threshold_against_ring_pct`), a circuit figure free of sampling error.

The bench runs through `make monitor` (`benches/monitor.toml`), outside CI. One run cost 48 CPU-minutes at tt on a loaded machine on the front end before its starved stages, and the eleven runs of its rows would take the sign-off run past the two hours that CI may take on eight cores, so `monitor_accuracy` stays open (`signoff/pending`). That run (`signoff sim --out build/runs/full_tt signoff/quad_dll.toml monitor --corner tt --at sigma_ps=10`, on the plain edge stages with the six-bit code) read 9.83 ps against 10.25 ps drawn, -4.1%, with the fitted thresholds' spacing 1.6% from the ring's Delta d. On this version's starved front end the bench has not yet been run whole. A run at tt that was stopped in its 1,000-comparison windows (`signoff sim --out build/v_mon benches/monitor.toml monitor --corner tt --at sigma_ps=7.5,10,12.5`) showed the search landing inside its band at code 32 in its first window at 7.5 and 10 ps (n1 + n2 = 12 + 56), with the two fitted thresholds of that window 20.3 and 21.0 ps apart, and taking a second window at 12.5 ps (25 + 56 at code 32). `make monitor-convergence`, judged on the fitted thresholds, moved their spacing by 0.68 ps and their mean by 2.05 ps between 50 and 200 steps a cycle (`doc/monitor_convergence.md`), so the bench's step limit is still open too.

The model (`quad_dll.model.reading_shares`) draws 10,000 readings with ideal comparisons over a 12 ps rms spread of pair offsets. With a 20 ps trim step and a 2 ps centring step it puts 0.23, 0.57 and 1.49% of readings beyond 10% at 7.5, 10 and 12.5 ps and refuses none, against 0.18, 0.84 and 2.72% with the former 18 ps and 5 ps steps.

![Monitor reading](doc/plots/monitor_reading.png)

The plot holds the readings of the front end before this version (five-bit code, plain edge stages), every corner at 5 to 15 ps on the extracted line (`signoff sim -j 8 benches/monitor.toml monitor --corner tt,ss,ff`). At ss and 5 ps that run gave no reading, because every comparison in one trim state went the same way (n2 = 1,000).

## Power by block

The `power` bench runs the whole IP in lock with each block on a supply of its own. The figures below are from `signoff sim signoff/quad_dll.toml power --corner tt` on this version's analog blocks, after the receiver, corrector, window, line bias and output buffer changes (800 MHz, 40% input duty, monitor idle, extracted line, every other block from its schematic). `doc/power.md` gives the bench and the cuts so far. A detector whose release chain stops in lock saved 40 uW but was taken out again (`doc/failures/pfd-release-chain-stop.md`). Without device bypass the bench also locks at ss, where it read 4.59 mW on the version before (`signoff sim signoff/quad_dll.toml power --corner ss`).

| Block | Power at tt (mW) |
|---|---|
| Receiver | 0.092 |
| Corrector | 0.269 |
| Line, main | 1.446 |
| Line bias | 0.519 |
| Output buffers, four phases with 50 fF each | 1.151 |
| Reference buffer with its 50 fF | 0.300 |
| Complement tap loads | 0.062 |
| Detector | 0.344 |
| Pump | 0.353 |
| Lock window | 0.175 |
| vctrl window | 0.067 |
| Divider, with its input buffer | 0.065 |
| Bias | 0.039 |
| Monitor, idle | 0.029 |
| Sum | 4.909 |

The routed logic adds 0.695 mW in lock (`signoff sim signoff/quad_dll.toml flow --corner tt` on this version), so the whole IP draws about 5.60 mW against the 5 mW that the specification states for it. Against the 4.844 mW of the version before, the output buffers' longer first NMOS and its copies on the complement taps added about 0.066 mW, most of it in the line and its bias, which lock at a higher `vctrl` with the heavier taps, the low-threshold receiver about 0.012 mW, and the new vctrl window saved about 0.010 mW. Clock gates on the register port's crossings saved about 0.1 mW but were taken out again, because merged with the sequencer's change the routed logic missed setup (`doc/power.md`).

## Run cost

This version's `.ci/run` in a fresh clone took about 40 minutes from start to end on eight cores: 5.6 CPU-minutes and 2.9 minutes for `signoff run signoff/delay_line.toml`, and 212.9 CPU-minutes and 35.1 minutes for `signoff run signoff/quad_dll.toml`, one job a core. That lands within the hour but above the 200 CPU-minutes aimed at (`cpu-ci-run`), without the monitor bench, which still runs through `make monitor` because its eleven runs would not fit. The 21 loop runs took 4.6 to 6.9 CPU-minutes each there, against the 4 asked for one run (`cpu-loop-run`). Three earlier CI runs with the same circuits and benches took 186.4, 236.8 and 254.6 CPU-minutes for the same sign-off run, with loop runs of 4.0 to 5.8, 5.6 to 7.9 and 5.5 to 8.5 CPU-minutes, and gave the same figures. The machine gives about four cores' worth of ngspice throughput, so more jobs raise the CPU-minutes without shortening the run.

The same decks do not always cost the same. The loop run at tt, 800 MHz, 40% input and +30 degrees took 4.4 CPU-minutes a run in an earlier sign-off run and 2.2 in a `signoff sim` of the same deck, with the same 7,718 time points, while a monitor run cost the same on both days, so CPU figures from different days are compared with care.

The loop bench steps at most 100 times a cycle with KLU, `trtol` restored and device bypass off, and stops 24 cycles after lock detect. At 50 steps a cycle `make convergence` moved the phase error by 1.10 ps, the spacings by 0.73 degree and the duty by 0.28% against 200 steps a cycle over 200 cycles (`doc/loop_convergence.md`), outside the 0.5 ps, 0.1 degree and 0.1% asked. It was not run at 100 steps.

## Tools

The project needs the sign-off command `signoff`, which runs the benches at every corner of the specification and judges each figure. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. It also needs ngspice 45 with XSPICE and `d_cosim`, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD with its flow scripts in `$FLOW_HOME`, Magic, Netgen and KLayout (through `signoff`), GNU make and Python 3 with `venv`. The PDK is SKY130 (`sky130A`) under `$PDK_ROOT`. The Python packages, cocotb and gdstk among them, are pinned in `requirements.txt` and installed into `build/venv`.

## Getting started

On a fresh machine with the tools above, two commands do the main work:

```
make loop    # the closed loop on transistors at the typical corner, and doc/plots/lock_transient.png
make test    # builds the logic, the layout and the Python environment, then runs the tests
```

`make loop` fails, and says so in its last line, when the loop misses a row at the typical corner. `make signoff` runs the whole sign-off. Longer runs are make targets whose results are recorded under `doc/`: `make convergence` (the loop bench's step limit, `doc/loop_convergence.md`), `make monitor`, `make monitor-convergence`, `make monitor-mismatch`, `make monitor-seeds` and `make monitor-memory` (the monitor), `make crossings` (every block's shortest bench at the crossings of the operating ranges, `doc/crossings.md`), `make flow` (the logic through OpenROAD), and `make layout-plot` and `make tuning-plot` (the plots above). `.ci/run` installs what it needs, builds everything, runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints the CPU and wall minutes of each sign-off run and the CPU minutes of each `loop` run. The sign-off runs one job a core.

## How the loop bench starts

The `loop` bench starts every run from a preset band code and control voltage, as the logic's own search would reach it. Its script first measures the line alone (`benches/line_delay.sp`) and takes the first band, counting from band 0, whose delay at 0.75 V reaches one period, then the `vctrl` that puts the feedback edge the asked number of degrees from the reference. It then runs the whole IP on transistors (`benches/loop.sp`) with the logic in Icarus and measures the written waveforms with `quad_dll/measure.py`. The clock sources start at their mean, so the receiver's coupling is settled from the start.

The logic starts in direct mode at that band. After a 3 ns reset it waits for the bias with the preset applied, lets the corrector settle for nine logic cycles with the detector held, freezes it and releases the detector. The bench holds `vctrl` on a source through a switch that opens at the release, and trims that source twice after the freeze by the measured lag, because the line in the loop does not give exactly the delay of the line alone. A run whose start error at the release is more than 2 degrees from the one asked is repeated once with the same trims aimed past the asked error by its miss, and fails if it misses again. The run stops 24 cycles after lock detect. Lock time is counted from the release. The deck runs without device bypass, which let the frozen corrector drift, and with more direct Newton iterations for its operating point, which without bypass otherwise fell into minutes of gmin stepping at ff. With `search = 1` the logic instead starts at band 0 and steps through the bands by itself, with the bench's preset at the band of lock, which is the search path on transistors.
