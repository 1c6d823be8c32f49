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

Every figure below is from the schematic (no block is drawn yet), at the typical corner (tt, 1.8 V, 27 C), from the run named beside it. The limits are the specification's.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Largest phase error in lock, last 20 cycles, 800 MHz | 5.6 to 6.8 ps (met) | 10 ps | `signoff sim signoff/quad_dll.toml loop --corner tt`, four points (input duty 40 and 60%, preset error -30 and +30 degrees) |
| Quadrature error, each spacing | -1.17 to +0.59 degrees (met) | 3 degrees | same runs |
| Output duty cycle, each phase | 46.9 to 47.0% at 40% input, 52.1 to 52.7% at 60% input (missed) | 48 to 52% | same runs |
| Clock cycles from the detector's release to lock detect | 36, 84, 36 and 20 cycles (84 missed) | 40 cycles | same runs |
| Supply power in lock, monitor idle | 4.32 to 4.33 mW (met) | 5 mW | same runs |
| CPU time of one loop run | about 27 CPU-minutes (missed) | 5 CPU-minutes | about 27 CPU-minutes (missed)_RUN |

The sign-off run also closes the loop at the slow and fast corners and at 600 MHz (schematic, `signoff run signoff/quad_dll.toml`). At 600 MHz the phase error in lock is 7.1 to 7.7 ps at tt, 8.1 to 9.3 ps at ss and 15.4 to 15.5 ps at ff. At 800 MHz and ss the loop locks near the top of the control range with 40 to 41 ps of phase error, and at ff it holds 17 to 18 ps, so those rows stay open with their reasons.

The 84-cycle lock is the run with 40% input duty and a +30 degree preset. With the control voltage that low and the corrector held at mid-scale, the line passes the short input pulses only after the corrector is released, so the loop starts late. The plot below is the run with 40% input duty and a -30 degree preset.

Only `SIGNOFF PASS` is signed off. The last `signoff run` of CI ends `SIGNOFF OPEN`, because the rows and parts in `signoff/pending` are still open. That list gives the reason for each, and CI prints it.

![Lock transient](doc/plots/lock_transient.png)

## Tools

The project needs the sign-off command `signoff`, which runs the benches at every corner of the specification and judges each figure. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. It also needs ngspice 45 with XSPICE and `d_cosim`, Icarus Verilog 13, Yosys with `read_slang`, GNU make and Python 3 with `venv`. The PDK is SKY130 (`sky130A`) under `$PDK_ROOT`. The Python packages are pinned in `requirements.txt` and installed into `build/venv`.

## Getting started

On a fresh machine with the tools above, two commands do the main work:

```
make loop    # the closed loop on transistors at the typical corner, and doc/plots/lock_transient.png
make test    # builds the logic and the Python environment, then runs the tests
```

`make signoff` runs the whole sign-off. Its 18 closed-loop runs took 94 minutes and 562 CPU-minutes on eight cores in the CI run of this version, which ended `SIGNOFF OPEN`. `.ci/run` installs what it needs, builds everything, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## How the loop bench starts

The `loop` bench starts every run from a preset band code and control voltage. Its script first measures the line alone (`benches/line_delay.sp`) and takes the first band, counting from band 0 as the logic's search does, whose delay at 0.9 V reaches one period, then the `vctrl` that puts the feedback edge the asked number of degrees from the reference. It then runs the whole IP on transistors for 200 clock cycles at 200 time steps a cycle (`benches/loop.sp`), with the logic in Icarus, and measures the written waveforms with `quad_dll/measure.py`. Lock time is counted from the detector's release by the logic, which follows a short bias wait after reset.
