# Crossings of the operating ranges

The sign-off corners pair slow devices with high resistance and capacitance, 1.71 V and 125 C, and fast devices with low resistance and capacitance, 1.89 V and -40 C. The specification's ranges (1.8 V ±5%, -40 to 125 C, and the PDK's process corners) also allow the other pairings. Before the corners count as closed, each block's shortest bench runs once at four of them:

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold` | ss | 1.71 V | -40 C | high |
| `ff_hot_low` | ff | 1.71 V | 125 C | low |
| `ss_fast_rc` | ss | 1.71 V | 125 C | low |
| `ff_slow_rc` | ff | 1.89 V | -40 C | high |

The crossings are corners of `benches/crossings.toml`, which includes `signoff/quad_dll.toml`, so every row of a bench is judged there as in sign-off. The file lives outside `signoff/` because CI runs every configuration in that folder whole. `make crossings` runs `benches/crossings.py`, which calls `signoff sim benches/crossings.toml BENCH --corner ss_cold,ff_hot_low,ss_fast_rc,ff_slow_rc --samples 0 -j 2` for each bench, two simulations at a time, and writes the logs and a summary with the CPU time of each bench to `build/crossings/`. It fails on any missed row or failed run. A single bench can be named, for example `build/venv/bin/python benches/crossings.py pfd`.

Every figure below is from the schematic, from the `make crossings` run on the version that first carried the target (50.9 CPU-minutes and 43 minutes on eight shared cores), unless it names another command.

## The start

The start deck (`benches/start.sp`) runs the whole IP with the logic in Icarus, from reset to the detector's release and no further. It follows the loop deck's start, with two differences. vctrl is set by the pump's own preset during the bias wait rather than by the bench, and the logic starts directly at band 0, the band at which its search starts. The clock is 600 MHz with 40% input duty at 0.8 V peak-to-peak differential, because the logic clock is slowest at 600 MHz. As in the loop deck, the bias starts from the operating point. Its start from a supply ramp is the bias bench's `start_ns`.

Times are counted from the rising edge of `rst_n`. The corrector starts when `dcc_hold` falls, and the detector is released when `release` rises.

| Corner | Corrector start | Release | Release in clock cycles | Divide ratio | vctrl at release | ck_in duty before release |
|---|---|---|---|---|---|---|
| tt | 22.8 ns | 102.7 ns | 61.6 | 4.00 | 1.100 V | 49.4% |
| `ss_cold` | 28.4 ns | 108.1 ns | 64.8 | 4.00 | 0.945 V | 49.4% |
| `ff_hot_low` | 22.6 ns | 102.6 ns | 61.6 | 4.00 | 1.065 V | 50.1% |
| `ss_fast_rc` | 28.5 ns | 108.0 ns | 64.8 | 4.00 | 1.087 V | 49.3% |
| `ff_slow_rc` | no figure, run not finished in 20 minutes | | | | | |
| ff (sign-off corner) | 22.2 ns | 102.4 ns | 61.4 | 4.00 | 1.139 V | 51.1% |

The runs are of this version, as `signoff sim benches/crossings.toml start --corner tt,ss_cold,ff_hot_low,ss_fast_rc --samples 0 -j 2` and the same at `ff,ff_slow_rc`, with the drawn line's extraction and every other block from its schematic. The IP starts at tt, ff, `ss_cold`, `ff_hot_low` and `ss_fast_rc`. At ff and `ff_slow_rc` the deck first found no operating point, with Newton, gmin and source stepping failing in turn, until the corrector's resistor nodes were given a node set at half of vdd (`clock-dcc-operating-point-ff.md`). With it the deck starts at ff, but at `ff_slow_rc` its run had not finished after 20 minutes, so no run shows the IP starting there. At `ss_cold` vctrl reaches only 0.945 V by the release, because the pump's preset is slow there (`crossing-pump-preset-ss-cold`), which is still inside the vctrl window there (0.640 to 1.178 V).

## Block benches

A dash means that the bench has no row for the figure. A figure that failed to measure is described in its cell instead. The clock_rx and dcc rows are from this version, as `signoff sim benches/crossings.toml BENCH --corner ss_cold,ff_hot_low,ss_fast_rc,ff_slow_rc -j 2 --samples 0` (schematic).

| Block | Bench | Figure | `ss_cold` | `ff_hot_low` | `ss_fast_rc` | `ff_slow_rc` | Met |
|---|---|---|---|---|---|---|---|
| bias | bias | reference current (10 uA planned) | 7.01 uA | 14.66 uA | 17.09 uA | 6.55 uA | - |
| bias | bias | start from the supply ramp | 95.3 ns | 84.5 ns | 90.7 ns | 84.1 ns | - |
| clock_rx | clock_rx | `rx_duty`, 0.4 V peak-to-peak, both common modes | 57.04% | 50.51% | 52.32% | 50.26% | no, at `ss_cold` |
| clock_rx | clock_rx | `rx_duty`, 1.2 V peak-to-peak, both common modes | 55.27% | 52.07% | 54.05% | 51.91% | yes |
| dcc | dcc | `dcc_residual`, 40, 50, 60% input | +0.05, +0.05, +0.35% | -0.49, -0.59, -0.61% | -0.28, -0.31, -0.34% | +0.66, +0.16, +0.52% | yes |
| dcc | dcc | `dcc_settling`, 40, 50, 60% input | 41.4, 51.5, 56.5 ns | 19.7, 21.0, 23.6 ns | 17.6, 10.2, 17.7 ns | 49.5, 49.5, 52.1 ns | yes |
| dcc | dcc | `dcc_freeze_hold`, largest of 40, 50, 60% input | 0.058% | 0.002% | 0.000% | 0.009% | yes |
| dcc | dcc | `dcc_hold_toggles`, 40, 50, 60% input | 43.0, 37.0, 27.6% | 71.2, 63.0, 54.8% | 72.6, 64.0, 56.1% | 64.1, 56.5, 48.7% | yes |
| dcc | dcc | `dcc_every_edge`, 0.8 and 1.2 V peak-to-peak, 600 and 800 MHz | 0 missed | 0 missed | 0 missed | 0 missed | yes |
| delay line | line_delay | delay at band 8, 0.9 V, 800 MHz | no edge after p1 | 1420 ps | 1789 ps | 1766 ps | - |
| delay line | line_delay | delay at band 0, 1.15 V, 840 MHz | 945 ps | 676 ps | 901 ps | 573 ps | - |
| delay line | line_delay | delay at band 15, 0.65 V, 570 MHz | no edge | 2413 ps | 2778 ps | no edge | - |
| delay line | bands | `band_low` | 165.3 MHz | 352.0 MHz | 332.6 MHz | 202.7 MHz | yes |
| delay line | bands | `band_high` | 888.8 MHz | 1322.5 MHz | 1015.2 MHz | 1629.8 MHz | yes |
| delay line | bands | `band_overlap` | 84.0% | 89.6% | 83.8% | 91.2% | yes |
| pfd | pfd | `pfd_release` | 456 ps | 308 ps | 474 ps | 252 ps | yes |
| pfd | pfd | `pfd_release_share` | 49.8% | 46.4% | 53.2% | 45.7% | yes |
| pfd | pfd | `pfd_pulse_min` | 192 ps | dn peaks at 0.62 V | 173 ps | 108 ps | no, at `ff_hot_low` |
| charge_pump | charge_pump | `pump_net_charge_low`, `_mid`, `_high` | +1.54, -0.23, -5.65% | no pulse from the detector | +3.73, +1.02, -5.52% | +0.32, -0.61, -4.08% | no, as at the sign-off corners and at `ff_hot_low` |
| charge_pump | charge_pump | `pump_preset`, `pump_preset_settled` | 0.862 V, 229 mV | no pulse from the detector | 1.100 V, 0.22 mV | 1.140 V, 0.04 mV | no, at `ss_cold` |
| lock_window | lock_window | `window_early`, `window_late` | 61.7, 61.4 ps | no detector pulse | no detector pulse | 45.6, 46.1 ps | no, at every crossing |
| lock_window | lock_window | `window_stall` | not set by 4 ns | no detector pulse | no detector pulse | 4.12 ns | no, at every crossing |
| vctrl_window | vctrl_window | `window_low` | 0.639 V | 0.521 V | 0.570 V | 0.596 V | no, at `ff_hot_low` |
| vctrl_window | vctrl_window | `window_high` | 1.178 V | 1.199 V | 1.252 V | 1.231 V | yes |
| tspc_div4 | tspc_div4 | divide ratio and duty at 840 MHz | 4, 52.1% | 4, 51.3% | 4, 51.9% | 4, 51.3% | - |
| strongarm | strongarm | decisions at -3, -1, +1, +3 ps, and offset | right, +0.05 ps | right, -0.05 ps | right, -0.05 ps | right, -0.05 ps | - |
| event_counter | counter | count of 700 events, and after a 2 us hold | 700, 700 | 700, 700 | 700, 700 | 700, 700 | - |
| monitor | monitor_ring | ring frequency at both trim states | 267, 261 MHz | 415, 411 MHz | 308, 305 MHz | 442, 432 MHz | - |
| monitor | monitor_ring | delta_d | 43.2 ps | 13.5 ps | 17.6 ps | 25.8 ps | - |

The two extra line points ran as `signoff sim benches/crossings.toml line_delay --corner ss_cold,ff_hot_low,ss_fast_rc,ff_slow_rc --at band=0 --at vctrl=1.15 --at freq_mhz=840` and the same with `--at band=15 --at vctrl=0.65 --at freq_mhz=570`, on the schematic line of that version.

The `bands`, `vctrl_window` and `charge_pump` rows at `ss_cold`, and the `bands` and `window_high` rows at every crossing, are from this version, whose window and line bias were mended for `ss_cold` (`crossing-bands-ss-cold.md`). They ran as `signoff sim benches/crossings.toml BENCH --corner ss_cold,ff_hot_low,ss_fast_rc,ff_slow_rc --samples 0`, with the drawn line's extraction in every `bands` run (11.2 CPU-minutes for the four). The bench searches each band between the window's thresholds moved inward by three times their mismatch bound, 0.68 to 1.15 V at `ss_cold`. On the version before, whose high threshold fell to 0.93 V there, the drawn line gave only 566.5 MHz at the top of band 0 and 11.7% overlap at `ss_cold`. The rows `band_low_ss_cold`, `band_high_ss_cold` and `band_overlap_ss_cold` of `benches/crossings.toml` now hold the band set there. The `ss_cold` column of the band rows is from the version with every change merged, the output buffers' longer first NMOS among them (`signoff sim benches/crossings.toml bands --corner ss_cold --samples 0`, extracted line). Before that NMOS was lengthened the bench gave 166.8 to 910.2 MHz with 83.4% overlap there, and the other crossings' band figures are from that run. With `tap_load` four times wider, as a wider first stage of the output buffers would make every tap, band 0 reaches 811.7 MHz at `ss_cold`, which fails 840 MHz, and 871.4 MHz at ss (scratch runs of the bench's script). The pump's preset at `ss_cold` reaches only 0.862 V from 0.5 V and leaves 229 mV between its two starts after 20 ns, as it did before the window and bias changed (0.863 V and 229.5 mV), so it fails there.

## The forwarded clock at the slow-cold crossing

The corrector bench takes its clock through the receiver, and its own rows run at 0.4 V peak-to-peak and 800 MHz. The row `dcc_every_edge` of `benches/crossings.toml` runs the same bench at 0.8 and 1.2 V peak-to-peak and 600 and 800 MHz, with 50% input at 0.9 V, 100 fF of pad and wire on each input and 80 ps edges, as the pads see the clock at the top level. It counts the input's rising edges that `ck_in` does not follow, from the last 10 ns of the hold to the end of the run, and the bench measures its duty rows only when that count is zero.

At ss and -40 C the plain PMOS threshold is close to 1 V, which with the NMOS threshold takes the whole 1.71 V supply. The receiver's complementary amplifier, the corrector's freeze switch at half of vdd, its hold source and its slowed edge therefore have low-threshold PMOS devices. Over the clock's whole range at `ss_cold` the corrector meets its rows. These are 24 runs of `signoff sim benches/crossings.toml dcc --corner ss_cold --samples 0 -j 2 --at vdiff_pp=0.8,1.2 --at freq_mhz=600,800 --at duty_in_pct=40,50,60 --at vcm=0.6,1.2 --at cpad=100f --at edge=80p` (schematic):

| Figure | 24 runs | Row |
|---|---|---|
| Input edges missed by `ck_in` | 0 | 0 |
| `dcc_residual` | -0.15 to +0.24% | -0.7 to 0.7% |
| `dcc_settling` | 32.6 to 56.5 ns | 60 ns |
| `dcc_freeze_hold` | 0.004 to 0.033% | -0.5 to 0.5% |
| `dcc_hold_toggles` | 34.1 to 55.4% | 20 to 80% |
| Receiver output duty | 48.3 to 59.7% | |

At the other three crossings `dcc_every_edge` holds too, with residuals of -0.63 to +0.39% at its four points. At `ff_slow_rc` with 600 MHz the corrector settles in 62.5 ns at 0.8 V and 64.1 ns at 1.2 V, above the 60 ns of `dcc_settling`, which runs at 800 MHz only, so no row reads these two cases.

## The operating point at the fast-hot-low crossing

The lock window's delay resistors are kit poly units whose body resistance turns negative beyond about 24 V across them. At `ff_hot_low` the DC solution of every deck that contains the window could therefore settle with those resistors some 330 V apart, and the runs went on from there without any check (`window-resistor-operating-point.md`). That solution is what the detector bench saw as a runt on dn, and why the pump and window benches, which the detector drives, had no figures at that crossing.

The window's RC nodes now start at the supply, and every deck bench writes its operating point, which a post step judges against the rails (`op_rail_excess_v`, at most 0.3 V). The three benches were rerun at `ff_hot_low` on this version, each as `signoff sim benches/crossings.toml BENCH --corner ff_hot_low --samples 0`, on the schematic:

| Bench | Figure | Before | Now | Met |
|---|---|---|---|---|
| pfd | `pfd_pulse_min` | dn peaks at 0.62 V | 123.7 ps | yes |
| pfd | `pfd_release`, `pfd_release_share` | 308 ps, 46.4% | 309 ps, 40.4% | yes |
| charge_pump | `pump_net_charge_low`, `_mid`, `_high` | no pulse from the detector | +4.39, -2.61, -7.27% | no |
| charge_pump | `pump_preset`, `pump_preset_settled` | no pulse from the detector | 1.066 V, 0.48 mV | yes |
| lock_window | `window_early`, `window_late` | no detector pulse | 23.65, 23.60 ps | no, under 25 ps |
| lock_window | `window_stall` | no detector pulse | 2.19 ns | yes |

The pump bench itself drives its pumps' preset input to -2 V and two switch controls to twice the supply in its first run, so its operating point check fails at every corner (2.0 V beyond the rails) until the bench drives those inputs within the rails. The other block benches' rows in the table above were not rerun.

## The loop and power benches

`make crossings` runs the loop and power benches at `ss_cold` and `ff_hot_low`, at 800 MHz with 40% input duty, the loop from a preset of -30 degrees in direct mode (`search = 0`). At `ss_cold` band 0 passes no edge at the middle of the control range, so the loop bench's preset search follows band 0 up the range in 0.1 V steps until the line passes an edge. The figures in the table are from single runs on an earlier version, before the receiver, the corrector, the window and the line bias were mended for `ss_cold` (`signoff sim benches/crossings.toml loop --corner CROSSING --at freq_mhz=800 --at duty_in_pct=40 --at phase_error_deg=-30 --at search=0`, and the same for power without the phase and search), with the schematic line:

| Figure | `ss_cold` | `ff_hot_low` |
|---|---|---|
| band and vctrl of the preset | band 0, 1.154 V | band 3, 0.856 V |
| lock declared | no figure, run failed | yes |
| `lock_cycles` | no figure | 32.0 cycles |
| `hold_error_ps` | no figure | 3.32 ps |
| quadrature error, duty | no figure | -0.31 to +0.31 degrees, 48.8 to 49.3% |
| loop bench `power_mw` | no figure | 5.30 mW |
| power bench `total_mw` | stopped at its 20-minute limit | 5.30 mW, lock window 0.168 mW, ph0 0.10 ps from the reference |
| operating point, largest excursion beyond the rails | 0 V | 0 V |

At `ss_cold` the line passed an edge in band 0 at 0.75 V in that version, so the preset search did not need to move up the range, and it found the asked error at 1.154 V, well above the 0.93 V that the vctrl window's high threshold then reached there. The loop run then failed: after the first stop of the run at 5 ns ngspice started the transient again, which the logic's co-simulation cannot follow ("This VVP simulation has already run and can not be reused"), so the bench reported that the co-simulation lost its ports. The power run at `ss_cold` did not finish within its 20 minutes. Neither miss was traced further. Neither run was repeated on the low-threshold receiver and corrector.

On this version band 0 gives 1262 ps at 1.06 V at `ss_cold` (`signoff sim benches/crossings.toml line_delay --corner ss_cold --samples 0 --at band=0 --at vctrl=1.06,1.09 --at freq_mhz=800`, extracted line), so an 800 MHz lock lies near 1.07 V, inside the window's 0.640 to 1.178 V there. The pump's up current stays within 1% of its value from 0.5 to 1.25 V there (scratch DC sweep of `charge_pump` with up held on), so the pump can hold that point.

The loop bench was rerun at `ss_cold` with the same command on this version's receiver, corrector, window and line bias, with the output buffers' first NMOS still at 0.5/0.15 um, on the extracted line. It preset band 0 at 1.120 V, declared lock 36 cycles after the release and ended with vctrl at 1.061 V, inside the window. Over the last 20 cycles it held 7.01 ps, the four spacings lay within -0.56 and +0.35 degree, the outputs' duty within 49.2 and 49.6%, and the IP drew 4.17 mW. The bench still fails the run, because the start error at the release was -23.7 degrees against the -30 asked (-27.0 in its first try), outside the 2 degrees it allows. The line's delay gain at band 0 there is 0.41 ns/V, and the bench's trims of the preset did not close that gap. The power bench was not rerun at `ss_cold`.

At `ff_hot_low` the loop locks in 32 cycles and holds 3.3 ps, and the lock window draws 0.17 mW, against 13.4 mW on the nonphysical start. The IP's analog power there is 5.30 mW. The power rows hold at tt only, where the specification states power, so `signoff sim` reports them as missed at the crossing without their gating anything.

## What the crossings showed

The bias, divider, comparator and counter work at every crossing, and the IP starts at every crossing but `ff_slow_rc`, where the start deck did not finish (see above). The failures, with their causes where they were found, are in the failure notes named `crossing-*.md`:

- The receiver's output duty at `ss_cold` with 0.4 V peak-to-peak is 57.04%, outside the row's 44 to 56% (`crossing-receiver-cold-small-swing.md`). The corrector takes that offset out and meets its rows there.
- The detector's dn output carried a runt of 0.62 V at `ff_hot_low`, so the pump bench and the window bench gave no figures there (`crossing-pfd-hot-runt.md`). The runt came from the lock window's nonphysical operating point, and with the window's start fixed the detector meets its rows there (see above).
- The lock window's W and its stall threshold follow the product of a poly resistor and a MIM capacitor, whose spread is widest when high values meet cold (`crossing-window-passive-spread.md`). In the window bench at `ss_fast_rc` the detector gave no edge in any of the 14 trials, while it gives pulses in the pfd bench at that crossing. The cause was not found.
- The vctrl window's low threshold moves with temperature by more than its range allows and misses at `ff_hot_low` (`crossing-vctrl-window-temperature.md`). The high threshold fell to 0.93 V at `ss_cold`, where the drawn line's band set then ended at 566.5 MHz. It is now a share of the supply over a strongly inverted diode and meets its row at every crossing, and the band set reaches 888.8 MHz there (`crossing-bands-ss-cold.md`).
- The line passes no edge at band 15 and 0.65 V at `ss_cold` and `ff_slow_rc`, and none at band 8 and 0.9 V at `ss_cold` (`crossing-line-low-control.md`).
- The monitor's ring runs at 261 to 442 MHz against the planned 290 to 390 MHz (`crossing-monitor-ring-range.md`).
- The bias current spans 6.55 to 17.09 uA over the crossings, against 9.8 to 10.7 uA at the sign-off corners (`signoff sim benches/crossings.toml bias --corner tt,ss,ff`). The beta multiplier's current follows one over the mobility and the square of the resistor, and at the sign-off corners the slow devices meet the high resistor, so the two offset each other. At the crossings they add. The pump, pfd and window benches and the model's decks take an ideal 10 uA reference, so none of their figures includes that spread. Only the corrector bench runs on the bias block. The bias was not changed here.

The receiver and the corrector were mended for `ss_cold`, and their row `dcc_every_edge` is kept in `benches/crossings.toml`. The window and the line bias were mended for `ss_cold` too (`crossing-bands-ss-cold.md`), and the band set there is held by own rows in `benches/crossings.toml`. No crossing row was added to `signoff/quad_dll.toml`. Every other miss stands as an open item.

## Run cost

The clock_rx and dcc lines are this version's runs, the dcc line with the 16 runs of `dcc_every_edge`.

| Bench | CPU-minutes for four crossings |
|---|---|
| bias | 0.07 |
| clock_rx | 0.37 |
| dcc | 5.71 |
| line_delay | 0.25 |
| pfd | 3.28 |
| charge_pump | 7.13 |
| lock_window | 6.94 |
| vctrl_window | 0.12 |
| tspc_div4 | 0.19 |
| strongarm | 6.47 |
| counter | 17.88 |
| monitor_ring | 2.93 |
| start | 2.67 |
| total | 54.01 |
