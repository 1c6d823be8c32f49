# emmer-quad datasheet

emmer-quad turns a forwarded 600 to 800 MHz clock into four phases 90 degrees apart for quarter-rate sampling at up to 3.2 Gb/s. A delay-locked loop holds four equal current-starved stages at one period. The detector compares the dummy stage's output `t0` with the last tap `p4`, each through an identical output buffer, so only the four stages between them are held at one period and every phase comes from an identical stage output. A replica of the line, on the same control voltage and band code, serves the period-jitter monitor.

This sheet describes the first transistor-level cut. Every figure comes from the schematic, and the run that made it is named. What is not built or not yet met is listed in `signoff/pending`.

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
| pump_hold, pump_preset | input | freeze `vctrl`, or pull it to the top of the control range |
| window_clear | input | clears the sticky `early`, `late` and `stall` flags |
| early, late, stall, low, high | output | phase and control-voltage flags for the logic |
| mon_meas, mon_ring, mon_trim, c4 to c0, mon_clear | input | monitor mode, trim state, centring code and counter clear |
| q9 to q0, ring_div | output | monitor event count and divided ring clock |
| bias_en | input | enables the bias generator |
| vdd, vss | supply | 1.8 V |

The analog top level is `circuits/quad_dll.sp`. The control logic `rtl/dll_ctrl.sv` drives the inputs above from `clk_logic` and reads the flags. In this cut it has the start-up sequence, band preset, `vctrl` preset, detector release, lock detection (both phase flags clear and `vctrl` inside its window for three logic cycles) and the restart on `stall` or loss of lock. The APB register block, the full band search and the monitor control are not built yet.

## Blocks

| Block | Circuit | Notes |
|---|---|---|
| bias | beta multiplier with start-up | 10 uA into a unit NMOS (w=2 l=1) and PMOS (w=4 l=1) |
| clock_rx | self-biased complementary amplifier and inverter | |
| dcc | threshold adjuster on a slowed edge, integrator on ph0 against its complement | integrator held at mid-scale with `dcc_hold` |
| delay_stage | two starved inverters a side, weak cross-coupled pair, 2/4/8/16 fF band bank on every starved node | starving devices at 0.3 um |
| line_bias | `vctrl` to `vbn`, PMOS replica to `vbp` | |
| delay_line | splitter, dummy stage, four stages, `stage_load` on the last taps | parent |
| out_buffer, tap_load | four-inverter buffer, and its first inverter as a load | |
| pfd | TSPC detector with a delay in its reset and a TSPC release flip-flop | |
| charge_pump | current steering, dummy node held at `vctrl` by a two-stage amplifier, about 2 pF MIM | |
| lock_window, vctrl_window | sticky phase and stall flags, window comparators at about 0.58 and 1.22 V | |
| tspc_div4 | two TSPC stages | |
| monitor | multiplexer, replica line, trim and centring load, StrongARM comparator, static 10-bit event counter, ring divider | idle in the loop runs |

## Results

All figures are from the schematic at the typical corner (tt, 1.8 V, 27 C), 800 MHz, in four runs of the `loop` bench: input duty 40 and 60%, each with a preset phase error of -30 and +30 degrees (`signoff sim signoff/quad_dll.toml loop --corner tt`). The slow and fast corners and 600 MHz are run by `signoff run` and reported there.

| Figure | Value | Limit |
|---|---|---|
| Largest phase error in lock, last 20 cycles | 5.6 to 6.8 ps | 10 ps |
| Quadrature error, each of the four spacings | -1.17 to +0.59 degrees | 3 degrees |
| Output duty cycle | 46.9 to 47.0% (40% in), 52.1 to 52.7% (60% in) | 48 to 52% |
| Cycles from the detector's release to lock detect | 20 to 84 | 40 |
| Supply power in lock, monitor idle | 4.32 to 4.33 mW | 5 mW |
| Control voltage in lock | 1.00 V (band 0) | 0.58 to 1.22 V window |

The event counter holds a count of 700 through a 2 us pause at the fast corner and 125 C (`event_counter` bench, project row `counter_hold_hot`).

No random jitter or phase noise is given yet. Those will be estimates from `.noise` analyses combined in the phase-domain model, which is not written yet.
