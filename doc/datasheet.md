# emmer-quad datasheet

emmer-quad turns a forwarded 600 to 800 MHz clock into four phases 90 degrees apart for quarter-rate sampling at up to 3.2 Gb/s per lane, in SKY130 at 1.8 V. A delay-locked loop holds four equal current-starved stages at one period, so the four stage outputs, after inverter-chain buffers, are the 0, 90, 180 and 270 degree phases. A replica of the line on the same control voltage and band code serves a period-jitter monitor that measures the clock's own jitter by the two-delay lead/lag technique (Huang and Huang, "A Low-Cost Jitter Measurement Technique for BIST Applications", section 2), so every die can screen its clock.

The delay line is drawn (`layout/delay_line.py`) and every bench that uses it simulates its extracted layout. The other blocks are simulated from their schematics with estimated wire loads. Each figure below says whether it comes from the extracted line, the schematic or the phase-domain model, and names its run. What is not met yet is listed with its best figure in `signoff/pending`.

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
| mon_meas, mon_ring, mon_trim, c4 to c0, mon_clear | logic | monitor mode, trim state, centring code and counter clear |
| q9 to q0, ring_div | analog | monitor event count and divided ring clock |

## Operation

After reset the logic waits for the bias with `vctrl` preset near the top of its window, lets the duty-cycle corrector settle once for nine logic cycles with the detector held, freezes the corrector and releases the detector at band 0. The band search steps to the next band whenever `vctrl` stays below its window for 16 logic cycles, and retries the same band after a `stall`. Lock needs both phase flags clear and `vctrl` inside its window for three logic cycles, about 32 clock cycles after the release, and the corrector then runs again. A `stall`, a phase flag on 20 consecutive samples or `vctrl` outside its window for 20 cycles drops lock and sets `lock_lost`. With `auto_relock` the search then restarts from band 0 with the corrector still frozen. `high` with `late` at band 0, `low` at band 15 or the global time-out set `cal_fail`. A `clk_logic` heartbeat that stops for 64 `pclk` cycles sets `clock_dead`.

A monitor measurement (COMMAND bit 1, only while locked) holds the pump for its whole length, searches the centring code with 100-comparison windows until the two counts straddle the middle, then counts the "r0 leads" decisions over 1,000 comparisons with the replica at T - 10 ps (n1) and at T + 10 ps (n2), and closes the replica into a ring in each trim state for 2^16 clock cycles (N1, N2). The host driver (`quad_dll.driver`) turns the counts into

    sigma = (d1 - d2) / (Phi^-1(n1/1000) - Phi^-1(n2/1000)),   d1 - d2 = (2^16 T / 8)(1/N1 - 1/N2)

and refuses a count of 0 or 1,000, an overflow, n1 at or above n2 and N1 at or below N2. The logic itself gives `mon_pass` when n1 is at most N1_MAX and n2 at least N2_MIN, thresholds that `driver.thresholds()` computes for a sigma limit.

The registers are in `doc/registers.md`.

## Blocks

| Block | Circuit | Notes |
|---|---|---|
| bias | beta multiplier with start-up | 10 uA into a unit NMOS (w=2 l=1) and PMOS (w=4 l=1) |
| clock_rx | self-biased complementary amplifier behind 0.2 pF coupling capacitors, and inverters | duty independent of the input common mode |
| dcc | threshold adjuster on a slowed edge, integrating amplifier holding the average of the detector's reference at half of vdd | hold (mid-scale) and freeze (control held) inputs |
| delay_line (drawn) | splitter, dummy stage, four stages, tail load | 82.6 x 60.4 um, 284 devices |
| delay_stage | two starved inverters a side, weak cross-coupled pair, 4-bit MIM band bank on every starved node | starving devices 16 um PMOS and 4 um NMOS at 0.3 um, switching pair 3 um and 1.5 um |
| line_bias | `vctrl` to `vbn`, PMOS replica to `vbp` | four units on `vbp`, three on `vbn` |
| out_buffer, tap_load | four-inverter buffer, and its first inverter as a load | |
| pfd | TSPC detector with a delay in its reset and a TSPC release flip-flop | |
| charge_pump | current steering with a replica servo, cascoded arrays, dummy node held at `vctrl`, two 0.35 pF MIM loop capacitors | Icp/C about 0.12 V/ns near lock |
| lock_window | sticky phase and stall flags, phase window timed by a resistor and a MIM capacitor | |
| vctrl_window | window comparators on thresholds a PMOS drop below vdd and an NMOS drop above ground | |
| tspc_div4 | two TSPC stages | |
| monitor | multiplexer, dummy and replica line, trim and centring loads behind two full-swing stages on both comparator paths, StrongARM comparator, static 10-bit event counter, ring divider | idle in lock, replica input held low |

## Results

RESULTS

## Plots

Tuning curves of every band of the drawn line (extracted layout, `bands` bench of `signoff/delay_line.toml`, the shaded band is 570 to 840 MHz):

![Tuning curves](plots/tuning_curves.png)

Lock transient at tt, 800 MHz, 40% input duty, -30 degree start (extracted line, every other block from its schematic, `signoff sim signoff/quad_dll.toml loop --corner tt`):

![Lock transient](plots/lock_transient.png)

Phase noise by source and jitter transfer (model, block figures at the slow corner):

![Phase noise by source](plots/phase_noise.png)

![Jitter transfer](plots/jitter_transfer.png)

Monitor reading against the injected sigma (schematic line, `monitor` bench):

![Monitor reading](plots/monitor_reading.png)

Layout of the delay line:

![Delay line layout](plots/delay_line_layout.png)
