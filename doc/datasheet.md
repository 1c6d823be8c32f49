# emmer-quad datasheet

emmer-quad turns a forwarded 600 to 800 MHz clock into four phases 90 degrees apart for quarter-rate sampling at up to 3.2 Gb/s per lane, in SKY130 at 1.8 V. A delay-locked loop holds four equal current-starved stages at one period, so the four stage outputs, after inverter-chain buffers, are the 0, 90, 180 and 270 degree phases. A replica of the line on the same control voltage and band code serves a period-jitter monitor that measures the clock's own jitter by the two-delay lead/lag technique (Huang and Huang, "A Low-Cost Jitter Measurement Technique for BIST Applications", section 2), so every die can screen its clock.

The delay line is drawn (`layout/delay_line.py`), and the sign-off runs of `signoff/` simulate its extracted layout. The figures at the crossings of the operating ranges (`doc/crossings.md`) come from the schematic line, which runs faster than the drawn one, unless a row there names the extracted line. The other blocks are simulated from their schematics with estimated wire loads. Each figure below says whether it comes from the extracted line, the schematic or the phase-domain model, and names its run. What is not met yet is listed with its best figure in `signoff/pending`.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.8 V plus or minus 5% |
| Temperature | -40 to 125 C |
| Input clock | 600 to 800 MHz, 40 to 60% duty, 0.4 to 1.2 V peak-to-peak differential, common mode 0.6 to 1.2 V, from 100 ohm differential |
| Output load | 50 fF on each phase |
| APB clock `pclk` | up to 100 MHz |

## Ports

| Port | Direction | Function |
|---|---|---|
| clk_p, clk_n | input | forwarded clock, differential, AC-coupled inside |
| ph0, ph90, ph180, ph270 | output | quadrature clocks (buffered p4, p1, p2, p3), 65 ps rising and 49 ps falling edge (10 to 90%) into 50 fF at tt |
| rst_n | input | asynchronous reset, active low |
| pclk, presetn, psel, penable, pwrite, paddr[5:0], pwdata[15:0] | input | APB register access |
| prdata[15:0], pready, pslverr | output | APB register access, no wait states |
| locked, cal_fail, mon_pass | output | status, also in the registers |
| start_band[3:0], start_direct | input | tie low in use; `start_direct` high starts at `start_band` with no band search and no `cal_fail` from the search (test only) |
| vdd, vss | supply | 1.8 V |

The analog top level `circuits/quad_dll.sp` and the logic `rtl/dll_ctrl.sv` meet at these internal signals, all on `clk_logic` (`ck_in` divided by four, 150 to 210 MHz):

| Signal | From | Function |
|---|---|---|
| band3 to band0 | logic | band code, 0 is the shortest delay |
| release | logic | lets the detector run from the next reference edge after its release delay |
| dcc_hold | logic | holds the duty-cycle corrector at mid-scale after a reset or restart |
| dcc_freeze | logic | holds the corrector's control at its level from the release until lock |
| pump_hold, pump_preset | logic | freeze `vctrl`, or pull it to the preset near the top of the window |
| window_clear | logic | clears the sticky `early`, `late` and `stall` flags |
| early, late, stall, low, high | analog | phase and control-voltage flags |
| mon_meas, mon_ring, mon_trim, c5 to c0, mon_clear | logic | monitor mode, trim state, six-bit centring code and counter clear |
| q9 to q0, ring_div | analog | monitor event count and divided ring clock |

## Operation

After reset the logic waits for the bias with `vctrl` preset near the top of its window, lets the duty-cycle corrector settle once for nine logic cycles with the detector held, freezes the corrector and releases the detector at band 0. The band search steps to the next band whenever `vctrl` stays below its window for 16 logic cycles, and retries the same band after a `stall`. Lock needs both phase flags clear and `vctrl` inside its window for three logic cycles, about 36 clock cycles after the release, and the corrector then runs again. A `stall`, a phase flag on 20 consecutive samples or `vctrl` outside its window for 20 cycles drops lock and sets `lock_lost`. With `auto_relock` the search then restarts from band 0 with the corrector still frozen. `high` with `late` at band 0, `low` at band 15 or the global time-out set `cal_fail`. A `clk_logic` heartbeat that stops for 64 `pclk` cycles sets `clock_dead`.

A monitor measurement (COMMAND bit 1, only while locked) holds the pump for its whole length, searches the six-bit centring code from code 32 with windows of 64 comparisons in each trim state until n1 + n2 lies within 54 to 74, then counts the "r0 leads" decisions over 1,000 comparisons with the replica at T - 10 ps (n1) and at T + 10 ps (n2), and closes the replica into a ring in each trim state for 2^16 clock cycles (N1, N2). The host driver (`quad_dll.driver`) turns the counts into

    sigma = (d1 - d2) / (Phi^-1(n1/1000) - Phi^-1(n2/1000)),   d1 - d2 = (2^16 T / 8)(1/N1 - 1/N2)

and refuses a count of 0 or 1,000, an overflow, n1 at or above n2 and N1 at or below N2. The logic itself gives `mon_pass` when n2 - n1 is at least D_MIN, the threshold that `driver.thresholds()` computes from a sigma limit and the ring's d1 - d2. One difference holds for a pair off centre, where separate limits on n1 and n2 would fail a good clock. For example, at a 10 ps limit with d1 - d2 = 18.4 ps, D_MIN is 643, so the counts (200, 947) and (84, 785) pass and (262, 867) fails.

The registers are in `doc/registers.md`.

## Blocks

| Block | Circuit | Notes |
|---|---|---|
| bias | beta multiplier with start-up | 10 uA into a unit NMOS (w=2 l=1) and PMOS (w=4 l=1) |
| clock_rx | self-biased complementary amplifier with a low-threshold PMOS pair and tail, behind 0.2 pF coupling capacitors, and inverters | duty independent of the input common mode, clock passed at ss, 1.71 V and -40 C |
| dcc | threshold adjuster on a slowed edge, integrating amplifier holding the average of the detector's reference at half of vdd | hold (mid-scale) and freeze (control held) inputs, low-threshold PMOS in the slowed edge, freeze switch and hold source |
| delay_line (drawn) | splitter, dummy stage, four stages, tail load | 82.6 x 60.4 um, 284 devices |
| delay_stage | two starved inverters a side, weak cross-coupled pair, 4-bit MIM band bank on every starved node | starving devices 16 um PMOS and 4 um NMOS at 0.3 um, switching pair 3 um and 1.5 um |
| line_bias | `vctrl` to a control current (core NMOS, one unit at minimum length, thick-oxide NMOS, PMOS, resistor floor), PMOS replica to `vbp` | four units on `vbp`, three on `vbn` |
| out_buffer, tap_load | four-inverter buffer, and its first inverter as a load | first NMOS 0.8/0.3 um, whose mismatch sets the phases' spread |
| pfd | TSPC detector with a delay in its reset and a TSPC release flip-flop | |
| charge_pump | current steering with a replica servo, cascoded arrays, dummy node held at `vctrl`, two 0.35 pF MIM loop capacitors | Icp/C about 0.12 V/ns near lock |
| lock_window | sticky phase and stall flags, phase window timed by a resistor and a MIM capacitor | |
| vctrl_window | window comparators, the high threshold 4/11 of the way from a strongly inverted NMOS drop to vdd, the low one an NMOS drop above ground | high threshold 1.18 to 1.26 V over the corners and crossings |
| tspc_div4 | two TSPC stages behind a two-inverter input buffer | keeps its state-dependent load off ck_in |
| monitor | multiplexer, dummy and replica line, trim and centring loads on two stages starved from `vbn` and `vbp` with a copy of the line's band bank, matched stages on the reference path, StrongARM comparator, static 10-bit event counter, ring divider | idle in lock, replica input held low |

## Results

The figures come from `.ci/run` of this version in a fresh clone (`signoff run signoff/quad_dll.toml`, and `signoff run signoff/delay_line.toml` for the drawn line alone). The delay line is its extracted layout, every other block its schematic with estimated wire loads, and the `model` rows come from the phase-domain model with its parameters measured at the same corner. The slow corner is ss, 1.71 V, 125 C with high resistance and capacitance, and the fast corner ff, 1.89 V, -40 C with low. The `loop` bench runs the whole IP on transistors with the logic in Icarus at 800 MHz (input duty 40 and 60%, each started -30 and +30 degrees off) and at 600 MHz (50% duty).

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

Not met yet, each with its best figure in `signoff/pending`:

- At ss and 600 MHz the loop holds 13.09 and 12.58 ps against 10 ps. The duty-cycle corrector, frozen from the release until lock, steps ck_in's rising edge when it is let go at lock, because a freeze holds its control wherever the adjuster's kick leaves it.
- The pump's net charge at the minimum pulse is -3.3 to +3.7% at 0.6 V and -4.2 to -4.9% at 1.2 V, against 2%.
- The whole IP draws 5.60 mW with the routed logic against 5 mW.
- The monitor bench runs through `make monitor`, not in CI, because its eleven runs would take CI past its time. On this version's starved front end it has not yet been run whole. The last full run, at tt and 10 ps on plain edge stages with the six-bit code, read -4.1%.

The added random jitter of 1.13 to 1.88 ps at ss is an estimate from `.noise` analyses of every block from the pads to the phases, combined in the model. No random jitter is given from a transient.

The event counter holds a count of 700 through a 2 us pause at ff and 125 C (`counter_hold_hot`), and the held `vctrl` drifts by less than 0.2 ps of delay over a monitor measurement at every corner and at ff and 125 C (`pump_hold_drift`).

## Plots

Tuning curves of every band of the drawn line (extracted layout, `bands` bench of `signoff/delay_line.toml`, the shaded band is 570 to 840 MHz):

![Tuning curves](plots/tuning_curves.png)

Lock transient at tt, 800 MHz, 40% input duty, -30 degree start (extracted line, every other block from its schematic, `signoff sim signoff/quad_dll.toml loop --corner tt`):

![Lock transient](plots/lock_transient.png)

Phase noise by source and jitter transfer (model, block figures at the slow corner):

![Phase noise by source](plots/phase_noise.png)

![Jitter transfer](plots/jitter_transfer.png)

Monitor reading against the injected sigma (extracted line, every other block from its schematic, `signoff sim -j 8 benches/monitor.toml monitor --corner tt,ss,ff`; at ss and 5 ps every comparison of one trim state went the same way and gave no reading):

![Monitor reading](plots/monitor_reading.png)

Layout of the delay line:

![Delay line layout](plots/delay_line_layout.png)
