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

All figures are from the schematic, in the `loop` runs of `signoff run signoff/quad_dll.toml` for this version: the whole IP on transistors with the logic in Icarus, 800 MHz, input duty 40 and 60%, each with a preset phase error of -30 and +30 degrees, and 600 MHz at 50% duty. The slow corner is ss, 1.71 V, 125 C, and the fast corner ff, 1.89 V, -40 C.

| Figure, 800 MHz unless noted | tt | ss | ff | Limit |
|---|---|---|---|---|
| Largest phase error in lock, last 20 cycles | 4.3 to 6.6 ps | 31.5 to 45.0 ps, not locked | 18.2 to 21.1 ps | 10 ps |
| The same at 600 MHz | 10.2 to 10.6 ps | 8.6 to 8.9 ps | 24.6 to 28.3 ps | 10 ps |
| Quadrature error, each of the four spacings | -0.90 to +0.65 degrees | -9.59 to +3.66 degrees | -4.29 to +1.94 degrees | 3 degrees |
| Output duty cycle, 40% input | 46.6 to 47.0% | 40.7 to 41.6% | 46.7 to 47.9% | 48 to 52% |
| Output duty cycle, 60% input | 51.6 to 52.9% | 47.3 to 48.0% | 54.9 to 56.3% | 48 to 52% |
| Cycles from the detector's release to lock detect | 36 | not declared | 36 | 40 |
| Supply power in lock, monitor idle | 4.79 to 4.84 mW | 4.70 to 4.73 mW | 5.20 to 5.24 mW | 5 mW at tt |
| Control voltage at the end of the run | 1.00 to 1.02 V (band 0) | 1.36 to 1.38 V (band 0) | 0.90 to 0.91 V (band 1) | 0.58 to 1.22 V window |

At ss the band set does not reach 800 MHz inside the control window, so the loop holds `vctrl` above it and never declares lock. At ff the pump's up and dn currents differ, which holds the loop 18 to 28 ps off. The duty-cycle corrector's integrator has finite gain, so the output duty follows the input by about a third.

The event counter holds a count of 700 through a 2 us pause at the fast corner and 125 C (`event_counter` bench, project row `counter_hold_hot`).

No random jitter or phase noise is given yet. Those will be estimates from `.noise` analyses combined in the phase-domain model, which is not written yet.
