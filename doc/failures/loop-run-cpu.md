# Loop runs far over their CPU budget

A `loop` run at tt was planned at about 3 CPU-minutes for about 600 devices. The first full deck has about 1100 transistors, because the idle monitor carries a complete replica line with its tap loads and a static 10-bit counter, and one run of 200 cycles at 200 steps a cycle took about 27 CPU-minutes. ngspice's own counters (16 cycles of the deck without the monitor) showed about 235 time points a cycle, set by the 200-steps-a-cycle limit, 3.3 Newton iterations a point and almost all of the time in device evaluation.

We first took out what the simulation did not need to repeat. The taps that drive no output (t0_n, n1 to n3 on the main line, six taps of the replica) are loaded by `tap_load`, the first inverter of an output buffer, and the last stage of each line is loaded by `stage_load`, the input half of a stage. The deck runs with device bypass and a relative tolerance of 2e-3, which cut iterations by about 14%. That was not enough.

Profiles of 12 cycles of the whole deck at tt, with `rusage all`, four runs at once on one machine, gave the rest:

| Setting | Analysis time | Time points |
|---|---|---|
| 200 steps a cycle, default solver | 73.6 s | 2567 |
| the same with `.option klu` | 52.3 s | 2567 |
| KLU, 100 steps a cycle | 37.0 s | 1703 (191 rejected) |
| KLU, 100 steps a cycle, `set xtrtol=7` | 35.0 s | 1367 |
| KLU, 50 steps a cycle, `set xtrtol=7` | 22.8 s | 820 |

ngspice cuts `trtol` to 1 whenever the deck holds an XSPICE device, here the bridges and `d_cosim`. Once the step limit is relaxed that cut, not the limit, sets the step, so `set xtrtol=7` in the deck's control block restores the usual value. The loop bench now uses KLU, `xtrtol=7` and a limit of 50 steps a cycle, and it stops 24 cycles after lock detect (at most 92 cycles), with a reset of 3 ns instead of 10 ns. That needed a loop that settles soon after lock detect, which is in the notes on the loop gain, the corrector and the release. A run now costs 3.1 to 5.4 CPU-minutes in CI, the ff runs above the 4 that CI allows. The step limit and run length also move the spacings and the duty by more than the 0.1 degree and 0.1% that a run should stay within, which `doc/loop_convergence.md` records with its runs.

The frozen corrector let the bench drop its third trim and follow the logic's events, and the run now stops at lock detect plus 24 cycles with lock after 32 cycles at every typical point. The four tt runs at 800 MHz (`signoff sim -j 1 signoff/quad_dll.toml loop --corner tt`, schematic, one run at a time beside other work on the machine) cost 2.2 to 2.8 CPU-minutes each. The pre-release part is now longer, 14 logic cycles (about 56 clock cycles) from the logic's reset, because the corrector gets nine logic cycles to settle once, where it used to run through the bias wait and a six-cycle settle state. A search from band 0 costs more, because each band step waits K logic cycles below the window before the next preset.
