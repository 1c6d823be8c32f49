# emmer-quad datasheet

emmer-quad turns a forwarded 600 to 800 MHz clock into four phases 90 degrees apart for quarter-rate sampling at up to 3.2 Gb/s. A delay-locked loop holds four equal current-starved stages at one period. The detector compares the dummy stage's output `t0` with the last tap `p4`, each through an identical output buffer, so only the four stages between them are held at one period and every phase comes from an identical stage output. A replica of the line, on the same control voltage and band code, serves the period-jitter monitor.

This sheet describes the second transistor-level cut. Every figure comes from the schematic or from the phase-domain model, as each says, and the run that made it is named. What is not built or not yet met is listed in `signoff/pending`.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.8 V plus or minus 5% |
| Temperature | -40 to 125 C |
| Input clock | 600 to 800 MHz, 0.4 to 1.2 V peak-to-peak differential, common mode 0.6 to 1.2 V, from 100 ohm differential |
| Output load | 50 fF on each phase |

## Ports

| Port | Direction | Function |
|---|---|---|
| clk_p, clk_n | input | forwarded clock, differential |
| ph0, ph90, ph180, ph270 | output | quadrature clocks (buffered p4, p1, p2, p3) |
| clk_logic | output | `ck_in` divided by four, the logic's clock |
| band3 to band0 | input | band code, 0 is the shortest delay |
| release | input | lets the detector run from the next reference edge after its release delay |
| dcc_hold | input | holds the duty-cycle corrector's integrator at mid-scale |
| pump_hold, pump_preset | input | freeze `vctrl`, or pull it to the preset near the top of the window |
| window_clear | input | clears the sticky `early`, `late` and `stall` flags |
| early, late, stall, low, high | output | phase and control-voltage flags for the logic |
| mon_meas, mon_ring, mon_trim, c4 to c0, mon_clear | input | monitor mode, trim state, centring code and counter clear |
| q9 to q0, ring_div | output | monitor event count and divided ring clock |
| bias_en | input | enables the bias generator |
| vdd, vss | supply | 1.8 V |

The analog top level is `circuits/quad_dll.sp`. The control logic `rtl/dll_ctrl.sv` drives the inputs above from `clk_logic` and reads the flags. After reset it presets `vctrl` through a bias wait of four logic cycles, runs the duty-cycle corrector through that wait and a settle state of six more with the detector held, releases the detector and searches the bands from band 0. Lock needs both phase flags clear and `vctrl` inside its window for three logic cycles after the flags have been held clear for three. A `stall`, a phase flag on 20 consecutive samples or `vctrl` outside its window for 20 cycles drops lock and, with `auto_relock`, restarts from band 0.

## Blocks

| Block | Circuit | Notes |
|---|---|---|
| bias | beta multiplier with start-up | 10 uA into a unit NMOS (w=2 l=1) and PMOS (w=4 l=1) |
| clock_rx | self-biased complementary amplifier behind 0.2 pF coupling capacitors, and inverters | duty independent of the input common mode, 48.9 to 53.7% over the corners (`clock_rx` bench) |
| dcc | threshold adjuster on a slowed edge, integrating amplifier that holds the average of ph0 at half of vdd | held at mid-scale with `dcc_hold`, residual within 0.6% for 40 to 60% input (`dcc` bench) |
| delay_stage | two starved inverters a side, weak cross-coupled pair, 4-bit MIM band bank on every starved node | starving devices 16 um PMOS and 4 um NMOS at 0.3 um |
| line_bias | `vctrl` to `vbn`, PMOS replica to `vbp` | four equal units a branch, so `vbn` and `vbp` follow `vctrl` within about a cycle |
| delay_line | splitter, dummy stage, four stages, `stage_load` on the last taps | parent |
| out_buffer, tap_load | four-inverter buffer, and its first inverter as a load | |
| pfd | TSPC detector with a delay in its reset and a TSPC release flip-flop | release 252 to 474 ps after the reference, minimum pulse 108 to 173 ps (`pfd` bench) |
| charge_pump | current steering with a replica servo on the up current, cascoded arrays, dummy node held at `vctrl`, one 0.25 pF MIM loop capacitor | 56 uA, Icp/C about 0.18 V/ns; preset 0.6 of vdd through a switched divider |
| lock_window | sticky phase and stall flags, phase window timed by a resistor and a MIM capacitor | W 26 to 43 ps, stall 2.4 to 3.7 ns (`lock_window` bench) |
| vctrl_window | window comparators on thresholds a PMOS drop below vdd and an NMOS drop above ground | 0.57 to 0.60 V and 1.18 to 1.27 V (`vctrl_window` bench) |
| tspc_div4 | two TSPC stages | |
| monitor | multiplexer, replica line, trim and centring load, StrongARM comparator, static 10-bit event counter, ring divider | idle in the loop runs |

The control logic (`rtl/`) holds the sequencer with its band search, time-outs and `cal_fail`, lock and loss of lock, `stall` and `clock_dead` handling, the monitor's control and ring counter, an APB register block on `pclk` (`doc/registers.md`) and clock gates on the sections idle in lock. Its self-checking bench runs it in Icarus under cocotb with the loops closed around the phase-domain model (`quad_dll/model.py`, described in `doc/model.md`).

## Results

Every transistor figure is from the schematic and every model figure from the phase-domain model, all from the `signoff run signoff/quad_dll.toml` that `.ci/run` made on this version: the `loop` bench runs the whole IP on transistors with the logic in Icarus at 800 MHz (input duty 40 and 60%, each started -30 and +30 degrees off) and at 600 MHz (50% duty). The slow corner is ss, 1.71 V, 125 C, and the fast corner ff, 1.89 V, -40 C.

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

After the release the loop overshoots and rings for about ten cycles (`doc/failures/loop-overshoot.md`), which delays lock detect in some runs and brings the phase error near 10 ps. At ff the pump's pulsed charges still differ and the loop does not settle at 600 MHz. The open rows are listed with their reasons in `signoff/pending`.

The event counter holds a count of 700 through a 2 us pause at the fast corner and 125 C (`event_counter` bench, project row `counter_hold_hot`).

No random jitter figure from a transient is given. The added jitter above is an estimate from slow-corner `.noise` analyses of the line, bias, pump and buffers, combined in the phase-domain model. It meets its row and leaves out the receiver and the corrector.
