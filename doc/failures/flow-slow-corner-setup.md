# Setup slack of the logic at the slow corner

The control logic first synthesised to 258 flip-flops, two kit clock gates and about 1,200 cells on sky130hd. `clk_logic` is timed at 4.76 ns (ck_in at 840 MHz divided by four) with the kit's slow Liberty (`ss_100C_1v60`, the nearest the PDK has to the specification's slow corner at 1.71 V and 125 C) and a 5% late derate. At that corner a flip-flop's clock-to-output delay is about 0.85 ns and a full-adder carry about 0.75 ns, roughly twice the typical values, so a 210 MHz cycle holds about ten gates.

Three logic cones are longer than that, and the flow cannot close them by sizing and buffering:

| Cone | Logic in one cycle |
|---|---|
| Monitor centring step (`centre`) | `first_count + event_count`, the range compare with 85 and 115, and `centre` plus or minus `step` |
| Monitor pass bit (`mon_pass`) | the 10-bit compares `n1 <= n1_max` and `n2 >= n2_min` |
| Search time-out (`search_count`) | 12-bit increment and the time-out decode into the next state and the counter's own enable |

| Run | Flow settings | Worst setup slack (routed) |
|---|---|---|
| 1 | stock settings, the kit's adder cells | -4.03 ns, centring step |
| 3 | adders built by ABC from gates, plain placement with padding | -2.05 ns, pass bit |
| 4 | the same with 2 ns APB budgets | -2.05 ns, pass bit |
| 5 | the same with a tree of `clkbuf_4` | -2.12 ns, pass bit |

Mapping the adders from gates removed the slow ripple of the kit's full adders, which was worth about 2 ns. The later runs changed the port budgets and the clock tree and moved the slack by less than 0.1 ns. What is left is logic depth, so the fix belongs in the RTL. On the routed layout of run 4 the typical Liberty gives +1.22 ns of setup slack.

## Stages in the monitor

Every one of these cones has inputs that are static for a cycle or more before they are used, so each is split by a register. In the monitor the changes are:

- The centring range is checked on the second count against bounds taken from `first_count` while the second window runs, and the two compares are registered a cycle before the step. They sample the event count two cycles after its window closes, against three for `n1` and `n2`. Only the 7 bits up to 115 are compared, because a larger count puts the sum above the range anyway.
- Both candidate centring codes (`offset` plus and minus `step`) are registered ahead, so the step is a 2-input select.
- The two pass compares are registered with the counts themselves, a cycle or more before the finish.
- The end of each wait is decoded a cycle ahead into `count_end`, and the count restarts outside the state logic.
- The centring code is held as its offset from 16, so that no set flip-flop, about 1.3 ns from clock to output at the slow corner, drives the `centre` outputs.

Each change left the sequence exactly as before. The logic bench passes, and a scratch Icarus testbench ran the old and new monitor side by side for 400,000 cycles with random starts, enables, thresholds, counts and losses of lock, at the default and at two other parameter sets, with no output differing.

In the APB block the address, direction and monitor request bit are now taken at the end of the setup phase. Before that, hold buffers on `paddr` for the register fields sat on the same nets as the `pslverr` decode and pushed it to -0.02 ns.

Two flow settings were added. ABC chained comparator carries through `maj3` cells, about 0.7 ns a bit at the slow corner, which left the centring compare at -0.63 ns in run 9 and at +0.03 ns in run 11. The majority cells are now left out of mapping, and an OpenSTA check of the synthesised netlist at the slow corner, before placement, put the compare's slack at +1.62 ns against +0.19 ns with them. The repair after the clock tree now works to 0.3 ns of setup slack, because paths left at a few ps on placement parasitics came out negative after routing.

| Run | Change | Worst, monitor and APB | Worst, sequencer |
|---|---|---|---|
| 6 | registered centring and pass compares, APB field gate | -0.47 ns, wait decode | -0.82 ns |
| 7 | wait ends decoded ahead | -0.02 ns, `pslverr` (monitor not listed) | -0.52 ns |
| 8 | APB transfer taken in the setup phase | -0.15 ns, centring compare | -0.10 ns |
| 9 | centring range as bounds on the second count | -0.63 ns, centring compare | -0.88 ns |
| 10 | 7-bit compare, step codes ahead | +0.02 ns, wait count | -0.50 ns |
| 11 | count restart outside the state logic, 0.3 ns repair margin | +0.03 ns, centring compare | -0.17 ns |
| 12 | no `maj3` cells | -0.05 ns, `centre[4]` output | -0.14 ns |
| 13 | centring code held as offset | +0.04 ns, `mon_clear` output | -0.35 ns, `band[0]` output -0.08 ns |

In run 13 the monitor's internal paths have at least +0.32 ns, the APB outputs +0.53 ns, and hold at the fast corner +0.09 ns. The outputs to the analog blocks are the tightest of the rest, because their 1 ns budget follows about 2 ns of clock insertion delay.

In run 13 the sequencer still had 28 failing endpoints. The worst path ran from a synchronised flag through the band step and the next-state logic into `band[0]`, about nine gates, and the search time-out, the wait decodes, `blank`, the loss counters and the clock gate's enable hung off the same next state. Its worst slack moved between -0.10 and -0.88 ns from run to run with placement, and the bench read -1.01 ns on the same RTL.

## Stages in the sequencer

The sequencer now plans its next state from flip-flops alone, and only the lock decision reaches the state from the flags of the same cycle. The changes are:

- The band step, the retry after a stall, the search failure (low at band 15, or high with late at band 0) and the drop from lock are registered from the flags and counts, and the state acts on them a cycle later.
- Lock is still declared on the cycle of its last clean sample, because the corrector's freeze ends with it. The samples before it are held in a short clean history, so only the last sample's flags pass through to the state, where the lock overrides the planned state at the last gate.
- The release, preset, hold, clear and both counters follow the planned state, so none of them waits for the lock. At lock the counters run on for one cycle and restart in TRACK, where nothing reads them.
- The end of each wait and the time-out are decoded from the present count, so the 12-bit increment of `search_count` no longer feeds its own compare.
- The clock gate's enable is a flip-flop on `clk_logic`, set a cycle ahead. The drop from lock runs on `clk_logic` as well, so that it sees a flag that arrives while the gate is closed, and a restart is taken a cycle after the command so that it can open the gate first.

A direct start, the corrector's settling, the release and the lock are exactly as before, so the `loop` bench's direct starts see the same release, preset and freeze. The outputs that moved are these:

| Event | Outputs | Change |
|---|---|---|
| Band step in the search | `band`, `release`, `pump_preset`, `window_clear` | one logic cycle later in each band |
| Stall while acquiring | `release`, `pump_preset`, `window_clear` | retry one cycle later |
| Search failure | `cal_fail`, `release`, `window_clear` | one cycle later |
| Stall in lock | `locked`, `lock_lost`, `release`, `pump_preset`, `dcc_freeze`, `band` | one cycle later |
| Loss of lock over L samples or cycles | the same | up to two cycles later |
| First phase flag in a quiet lock | `window_clear` | one cycle later |
| Restart command | every output | one cycle later |

The loss of lock can take two cycles because a flag that arrives in a quiet lock is read only once the gate has opened, a cycle later. The phase and stall flags are sticky and still set then. In the logic bench the drop after a 100 ns clock stop now comes 5 logic cycles after the clock restarts, against 4 before, and the relock 67 cycles after it, against 64. Lock after the release is unchanged at 32 clock cycles.

The logic bench passes all 20 cases, and the planted stall fault, moved onto the registered drop, still fails `stall_stop_100ns`. A scratch Icarus testbench ran the old and new sequencer side by side from 4,000 random starts for each of seven seeds, direct and searching, with random straps, flags, stalls and restarts. It compared every output on every cycle up to the first event that the new sequencer takes a cycle later, about 160,000 cycles and 3,850 locks for each seed, and no output differed. The same testbench also ran the new sequencer against a copy with its gate held open, up to the first flag in lock, and found no difference either. On transistors the `loop` bench's search from band 0 at tt, 600 MHz, 40% input and +30 degrees (`signoff sim signoff/quad_dll.toml loop --corner tt --at freq_mhz=600 --at duty_in_pct=40 --at phase_error_deg=30 --at search=1`, extracted line) steps to band 3 and detects lock 32 cycles after the release with the new RTL, as it does with the old one in a scratch copy. Its hold error read 12.1 ps against 15.0 ps with the old RTL, both above the 10 ps that the direct starts meet at that frequency, and this point is not one of the sign-off runs. At 800 MHz the search locks in band 0 with no step, 6.6 ps after 32 cycles. The phase-domain model's own sequencer (the cold start figures) does not take the extra cycle in each band, which is worth at most 16 logic cycles, well under a tenth of a microsecond.

| Run | Change | Worst, monitor and APB | Worst, sequencer |
|---|---|---|---|
| 14 | sequencer stages, gate enable from a flip-flop | +0.16 ns, `mon_clear` output | +0.24 ns, `dcc_hold` output; +0.35 ns internal (`search_count`) |
| 15 | run 14 repeated on the committed RTL | +0.16 ns, `mon_clear` output | the same as run 14 |

Both runs read +0.162 ns of setup slack and +0.104 ns of hold slack at the fast corner, left no routing violation, and powered the logic at 0.70 mW in lock, so the flow gave the same layout twice. The sequencer's clock gate enable has +2.06 ns. The runs took 12.0 and 11.0 CPU-minutes, against 5.5 for the run of the old RTL just before them, because the detailed router spends 3.5 to 4.2 CPU-minutes on one met1 spacing violation in a stubborn-tile iteration.

Runs: `flow/run.sh` with the bench's timing sessions for run 1, then `signoff sim signoff/quad_dll.toml flow` (routed layout, OpenSTA at the slow and fast corners). From run 6 to run 13 the bench stopped at its power session, which then expected two clock gates (see the power note), so those slacks come from the timing reports it had already written and from `report_checks` on the same routed database. Runs 14 and 15 went through the whole bench, and the sequencer's figures come from `report_checks` on their routed databases at the slow corner.

The sequencer's band search now names its full low and high runs once, as shared wires (`low_full`, `high_full`), which changes no logic. Synthesis then gave a different netlist, and the flow, on one thread, placed and routed it with +0.072 ns of setup slack, +0.100 ns of hold slack, no routing violation and 0.73 mW in lock, in 4.4 CPU-minutes (sign-off run of this version). The row is still met, with half the margin of runs 14 and 15.
