# Power by block

The IP draws its power from one 1.8 V supply. About half of it is clock power that the function needs: the four line stages with their taps, and the output buffers that drive the 50 fF phase loads. The rest is the static current of the bias networks (line bias, pump, window comparator, receiver) and the dynamic power of the detector, the lock window, the divider and the corrector. The monitor is idle in lock, with its multiplexer holding the replica's input low, so it draws only leakage.

## The power bench

The `power` bench (`benches/power.py`, `benches/power.sp`) runs the whole IP as the top level hooks it up, with each block on a supply source of its own. The logic is replaced by fixed levels as it holds them in lock: band code from the preset search, corrector released after 5 ns, pump hold and preset low, monitor idle. The script finds the band and `vctrl` of lock on the line alone, as the `loop` bench does for its preset. The bench holds `vctrl` there through a switch, releases the detector 24 cycles in, once the corrector has settled, and averages each supply over cycles 40 to 56. It fails when ph0 ends more than the lock window's 35 ps from the reference. Each block's figure includes the charging of the nodes that it drives, so a buffer carries its 50 fF load and the line carries the first stages of the buffers on its taps.

| Figure | Meaning |
|---|---|
| `power_BLOCK_mw` | supply power of one block, mW |
| `total_mw` | sum over the blocks, judged by the project's row `power_blocks` (at most 5 mW at tt) |
| `lock_error_ps` | ph0 against the reference at the end of the window, positive when late |

One run at tt costs 1.0 to 2.0 CPU-minutes. The row is at tt alone, as the specification states power. Run at ff the bench gave 5.44 mW in lock. At ss the loop still rang by about 55 ps through the window, so the bench failed its lock check there (4.54 mW over that window).

## Results

All figures are at tt, 800 MHz, 40% input duty, monitor idle, on the drawn line's extraction with every other block from its schematic. The figures come from `signoff sim signoff/quad_dll.toml power --corner tt` on the analog blocks of this version, with the receiver, corrector, window, line bias and output buffers as changed for the slow-cold crossing and for mismatch.

| Block | Power (mW) |
|---|---|
| Receiver (`clock_rx`) | 0.092 |
| Corrector (`dcc`) | 0.269 |
| Line, main (`delay_line`) | 1.446 |
| Line bias (`line_bias`) | 0.519 |
| Output buffers, four phases with 50 fF each | 1.151 |
| Reference buffer with its 50 fF | 0.300 |
| Complement tap loads, five | 0.062 |
| Detector (`pfd`) | 0.344 |
| Pump (`charge_pump`) | 0.353 |
| Lock window | 0.175 |
| vctrl window | 0.067 |
| Divider (`tspc_div4`), with its input buffer | 0.065 |
| Bias | 0.039 |
| Monitor, idle | 0.029 |
| Sum | 4.909 |

The receiver's PMOS pair and tail are low-threshold devices, so that the clock passes at ss, 1.71 V and -40 C, and the receiver draws about 0.012 mW more than with the plain devices at half width. The routed logic draws 0.695 mW in lock on this version (see the logic section below), so the IP comes to about 5.60 mW against the 5 mW that the specification states. The `power_total_mw` goal is still open.

In the first round of cuts the sum went from 5.042 to 4.791 mW and the `loop` bench from 5.045 to 4.769 mW. Those runs rang by 10 to 25 ps after lock on the drawn line, and `vctrl` moved by about 10 mV over a ring, which moves the line bias, the detector and the pump by a few percent between runs.

## First round of cuts

| Block | Change | Saving at tt | Rows checked |
|---|---|---|---|
| Line bias | vbn branch at three units instead of four, without its 200 fF capacitor | 0.07 mW at equal `vctrl` | `bands` tt and ss, `phases` tt, `pump_hold` tt, ss and ff |
| Output buffers | second stage 1.5/0.75 um instead of 2.5/1.25, third 4/2 instead of 6/3 | 0.02 to 0.03 mW a buffer | `loop` tt, and `dcc`, `pfd`, `lock_window`, `charge_pump` at tt, ss and ff, where buffers drive the block |
| Tap loads | output load 3 fF instead of 5, matching the smaller second stage | 0.03 mW | `bands` tt and ss |
| Receiver | every amplifier device at half width | 0.03 mW | `clock_rx` and `dcc` tt, ss and ff |
| vctrl window | comparator tails and gain stages at 5 uA (two units in series) | 0.025 mW | `vctrl_window` tt, ss and ff |

The vbn branch mirrors three of the four vbp units into three NMOS units, so `vbn` is unchanged. The `vbp` pole stays where it was (94.6 against 94.2 MHz in an `.ac` of the bias with both lines as load, vctrl 0.81 V, tt), and without the capacitor `vbn` follows `vctrl` as fast as before (-3 dB at 78.7 against 77.9 MHz, 26.9 against 27.3 degrees of lag at 30 MHz). The `vbp` branch keeps its four units, because its pole sets the lag that the loop sees (`doc/failures/loop-gain-bias-pole.md`). The buffers' output edges are 3 to 5 ps slower (65 ps rising and 49 ps falling, 10 to 90%, at tt into 50 fF from a 150 ps input ramp). The detector's reference and feedback take identical buffers, so the slower edge adds no static phase error.

In that round the lock window, the detector, the pump, the corrector and the line were left as they were. The lock window's power is spread over its eight paths, about 7 to 12 uA each, with no static current to remove.

## Line bias

The line bias was left at 0.500 mW. Its two branches carry about 160 and 120 uA at the tt lock point, and each branch's current sets the pole of its node against the gate load of both lines. A bias at half the current, with half the replica units and half the control devices, would keep `vbp` and `vbn` at their levels but halve both poles, and the `vbp` pole at about 95 MHz is already the lag that the loop's overshoot rows are held against (the failure notes "Smaller loop capacitor rings against the line bias" and "Half the vbn branch lags the loop"). The vbn branch at two units was tried before and lagged by 36 degrees at 30 MHz. The control devices are three, four and four units, so a three-quarter bias is not a whole number of units either.

## Output buffers' first stage

The first NMOS of every output buffer and tap load is now 0.8 um wide and 0.3 um long instead of 0.5 by 0.15 um, to hold the phases' spread under mismatch (`doc/failures/phases-buffers-left-out.md`). Each tap's input capacitance went from 1.92 to 3.11 fF. The heavier taps slow the line, so it locks at a higher `vctrl` (0.839 against 0.816 V), and most of the 0.066 mW that the change costs is drawn by the line and its bias. Both columns come from `signoff sim signoff/quad_dll.toml power --corner tt`, one run on each buffer.

| Block | Before (mW) | After (mW) |
|---|---|---|
| Line, main | 1.413 | 1.445 |
| Line bias | 0.498 | 0.517 |
| Output buffers, four | 1.146 | 1.152 |
| Reference buffer | 0.297 | 0.300 |
| Complement tap loads | 0.056 | 0.062 |
| Every other block | 1.434 | 1.435 |
| Sum | 4.844 | 4.910 |

## Logic in lock

The status synchronisers and the command flip-flops are clocked on every edge in lock, although their inputs do not change then. We clock-gated both crossings as below. The gated crossings were taken out again. Merged with the sequencer's release blank of four logic cycles, the routed logic missed setup by 0.38 ns at the slow corner on the monitor's path from N1 to its difference register in the sign-off run of CI (`flow` bench, tt), where each change alone had met it (+0.092 and +0.136 ns), and there was no time left to close that path. The logic without them draws 0.695 mW in lock with +0.136 ns of setup and +0.058 ns of hold slack (`signoff sim signoff/quad_dll.toml flow --corner tt` on the sequencer alone).

| Crossing | Clock | Flip-flops gated | Gate enable |
|---|---|---|---|
| Status (lock, loss, calibration, monitor flags, band) | `pclk` | 22 | a status bit differs from its synchronised copy, through its own two-flop synchroniser |
| Commands (restart and monitor toggles) | `clk_logic` | 6 | a toggle differs from its last copy, through its own two-flop synchroniser |

The compare is taken straight from the asynchronous inputs. A glitch on it can only wake the gate for a few idle edges, and a real change holds it open until the synchronised copy has caught up. The monitor's busy bit keeps its ungated synchroniser, because writes must be refused as soon after a monitor start as before. The heartbeat watch still runs, since it must see a stopped `clk_logic`, and its counter is one bit shorter. The logic bench checks that all four gated clocks of the register port stay still in lock with the bus idle (`register_clocks_quiet`).

| Run | Total | Clock tree | Flip-flops |
|---|---|---|---|
| Version before | 0.689 mW | | |
| Gated crossings, taken out | 0.586 mW | 0.336 mW | 0.226 mW |

Both come from `signoff sim signoff/quad_dll.toml flow --corner tt` (routed layout with the flow's extraction, typical Liberty corner). Timing is met with 0.092 ns of setup and 0.108 ns of hold slack. The clock tree is now the larger share. Its clock-tree synthesis balances the gated branches' latency with a chain of eight `clkbuf_4` delay buffers in front of the ungated flip-flops of `clk_logic`, which alone draw about 90 uW, and two more on `pclk`. Our attempts to remove or cheapen that chain are in the failure note "Clock latency balancing costs the logic 90 uW in lock".

