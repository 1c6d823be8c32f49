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
                        +-------|-- duty of ph0 against its complement (n4 through a matched buffer)
                                +-> tspc_div4 -> clk_logic -> dll_ctrl (SystemVerilog)
                                +-> monitor: mux, replica delay_line, trim load, strongarm, event_counter, ring divider
bias (beta multiplier with start-up) -> every current reference
```

The circuits are hand-written SPICE subcircuits in `circuits/`, one block a file, on the PDK's devices under `$PDK_ROOT`. The control logic is synthesisable SystemVerilog in `rtl/`, which runs inside the transistor simulation through ngspice's `d_cosim` and Icarus. `benches/` holds the ngspice decks and the scripts that drive them, `quad_dll/` the Python measurement code, `signoff/` the sign-off configuration and the list of open items, and `doc/` the design review table, the failure notes and the plots.

## Results

Every figure below is from the schematic (no block is drawn yet) and comes from the `signoff run signoff/quad_dll.toml` of this version, whose `loop` bench runs the whole IP on transistors with the logic in Icarus. The limits are the specification's.

| Figure, 800 MHz unless noted | tt | ss | ff | Limit |
|---|---|---|---|---|
| Largest phase error over the last 20 cycles | 4.3 to 6.6 ps (met) | 31.5 to 45.0 ps, lock not declared | 18.2 to 21.1 ps | 10 ps |
| The same at 600 MHz | 10.2 to 10.6 ps | 8.6 to 8.9 ps | 24.6 to 28.3 ps | 10 ps |
| Quadrature error, each spacing | -0.90 to +0.65 degrees | -9.59 to +3.66 degrees | -4.29 to +1.94 degrees | 3 degrees |
| Output duty, 40% input | 46.6 to 47.0% | 40.7 to 41.6% | 46.7 to 47.9% | 48 to 52% |
| Output duty, 60% input | 51.6 to 52.9% | 47.3 to 48.0% | 54.9 to 56.3% | 48 to 52% |
| Clock cycles from the detector's release to lock detect | 36 (met) | not declared | 36 | 40 cycles |
| Supply power in lock, monitor idle | 4.79 to 4.84 mW (met) | 4.70 to 4.73 mW | 5.20 to 5.24 mW | 5 mW at tt |

Every loop row but `lock_typical` and `analog_power`, which are judged at tt alone, must hold at all three corners, so only those two are met. At ss band 0 cannot reach 800 MHz inside the control range, so the loop runs with `vctrl` above its window and never declares lock, and the run with 40% input duty and a +30 degree preset passes too few edges to be measured. At ff the pump's up and dn currents differ enough to hold the loop 18 to 28 ps off. Those and the other open rows are listed with their reasons in `signoff/pending`.

Only `SIGNOFF PASS` is signed off. The last `signoff run` of CI ends `SIGNOFF OPEN`, because the rows and parts in `signoff/pending` are still open. CI prints that list.

![Lock transient](doc/plots/lock_transient.png)

The plot is the run at tt, 800 MHz, 40% input duty and a -30 degree preset (`make loop`, schematic).

## Run cost

One `loop` run costs 3.64 to 4.01 CPU-minutes at tt, 3.11 to 3.75 at ss and 4.23 to 5.41 at ff, where the 600 MHz runs take longest. The whole sign-off run took 77 CPU-minutes and 13 minutes. These are from a run of `.ci/run` on this version in a fresh clone on eight cores, where seven loop runs share the machine, and the 4 CPU-minutes a run that CI allows are exceeded at ff and, by 0.01, in one tt run. The bench stops 24 cycles after lock detect, steps at most 50 times a cycle with KLU and `trtol` restored, and `make convergence` compares that with 200 steps a cycle over 200 cycles (`doc/loop_convergence.md`). The failure note `doc/failures/loop-run-cpu.md` has the profile behind these settings.

## Tools

The project needs the sign-off command `signoff`, which runs the benches at every corner of the specification and judges each figure. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. It also needs ngspice 45 with XSPICE and `d_cosim`, Icarus Verilog 13, Yosys with `read_slang`, GNU make and Python 3 with `venv`. The PDK is SKY130 (`sky130A`) under `$PDK_ROOT`. The Python packages are pinned in `requirements.txt` and installed into `build/venv`.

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
