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

All figures are at tt, 800 MHz, 40% input duty, monitor idle, on the drawn line's extraction with every other block from its schematic. Both columns come from `signoff sim signoff/quad_dll.toml power --corner tt`, the first on the circuits before the cuts below and the second after them.

| Block | Before (mW) | After (mW) |
|---|---|---|
| Receiver (`clock_rx`) | 0.111 | 0.080 |
| Corrector (`dcc`) | 0.226 | 0.227 |
| Line, main (`delay_line`) | 1.411 | 1.398 |
| Line bias (`line_bias`) | 0.568 | 0.524 |
| Output buffers, four phases with 50 fF each | 1.247 | 1.142 |
| Reference buffer with its 50 fF | 0.319 | 0.295 |
| Complement tap loads, five | 0.082 | 0.056 |
| Detector (`pfd`) | 0.345 | 0.354 |
| Pump (`charge_pump`) | 0.353 | 0.359 |
| Lock window | 0.175 | 0.183 |
| vctrl window | 0.104 | 0.079 |
| Divider (`tspc_div4`) | 0.035 | 0.035 |
| Bias | 0.039 | 0.040 |
| Monitor, idle | 0.029 | 0.022 |
| Sum | 5.042 | 4.791 |
| `loop` bench `power_mw`, -30 degree start | 5.045 | 4.769 |

The sum agrees with the `loop` bench's `power_mw` within 0.1% before and 0.5% after. In both benches the loop still rings by 10 to 25 ps after lock on the drawn line, and `vctrl` moves by about 10 mV over a ring. That moves the line bias, the detector and the pump by a few percent between runs, and explains why those three rise a little in the second column although none of them grew.

## What was cut

| Block | Change | Saving at tt | Rows checked |
|---|---|---|---|
| Line bias | vbn branch at three units instead of four, without its 200 fF capacitor | 0.07 mW at equal `vctrl` | `bands` tt and ss, `phases` tt, `pump_hold` tt, ss and ff |
| Output buffers | second stage 1.5/0.75 um instead of 2.5/1.25, third 4/2 instead of 6/3 | 0.02 to 0.03 mW a buffer | `loop` tt, and `dcc`, `pfd`, `lock_window`, `charge_pump` at tt, ss and ff, where buffers drive the block |
| Tap loads | output load 3 fF instead of 5, matching the smaller second stage | 0.03 mW | `bands` tt and ss |
| Receiver | every amplifier device at half width | 0.03 mW | `clock_rx` and `dcc` tt, ss and ff |
| vctrl window | comparator tails and gain stages at 5 uA (two units in series) | 0.025 mW | `vctrl_window` tt, ss and ff |

The vbn branch mirrors three of the four vbp units into three NMOS units, so `vbn` is unchanged. The `vbp` pole stays where it was (94.6 against 94.2 MHz in an `.ac` of the bias with both lines as load, vctrl 0.81 V, tt), and without the capacitor `vbn` follows `vctrl` as fast as before (-3 dB at 78.7 against 77.9 MHz, 26.9 against 27.3 degrees of lag at 30 MHz). The `vbp` branch keeps its four units, because its pole sets the lag that the loop sees (`doc/failures/loop-gain-bias-pole.md`). The buffers' output edges are 3 to 5 ps slower (65 ps rising and 49 ps falling, 10 to 90%, at tt into 50 fF from a 150 ps input ramp). The detector's reference and feedback take identical buffers, so the slower edge adds no static phase error.

The lock window, the detector, the pump, the corrector and the line were left as they are. The lock window's power is spread over its eight paths, about 7 to 12 uA each, with no static current to remove.
