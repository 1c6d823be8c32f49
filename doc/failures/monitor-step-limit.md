# Lower step limit that saves no time

To bring a `monitor` run toward its 5 CPU-minute budget, the comparison runs were given 25 time steps a clock cycle in place of 50. The point of the convergence target was run with it (`signoff sim benches/monitor.toml monitor --corner tt --at sigma_ps=10 --at comparisons=100 --at steps=25`, extracted delay line and schematic of the other cells), and it saved almost nothing. The accepted steps fell by a quarter, but each longer step took more Newton iterations, so the iterations and the CPU time of a window stayed where they were:

| Step limit | Accepted steps a cycle | Newton iterations, one 218-cycle window | CPU time, one window | Whole run |
|---|---|---|---|---|
| 25 steps a cycle | 48 | 62,000 to 63,500 | 60 to 70 s | 7.9 min |
| 50 steps a cycle | 64 | 63,800 to 64,300 | 61 to 77 s | 8.9 min |
| 200 steps a cycle | 211 | 160,000 | 155 to 184 s | 25.1 min |

The minute saved came from the rings, which take a tenth of the comparison's step limit and so ran at 5 ps. The run is bound by about 290 Newton iterations a clock cycle, each of which evaluates every transistor of the delay pair, the comparator and their loads, and a larger step only moves iterations from one place to another.

The cut also failed the comparison of `doc/monitor_convergence.md`: the reading moved by 0.37 ps and the delay step by 0.39 ps against the 200-step run. The limit of 50 steps a cycle fails the same comparison, so 25 steps is no worse in accuracy, but it brings no time to pay for the risk. The bench keeps 50 steps a cycle.

## Device bypass

The loop bench saves iterations with ngspice's device bypass, so the first centring window at tt (code 16, 218 cycles, the same seeded clock) was rerun by hand with `.option bypass=1` added to a copy of the deck. Run side by side with the unchanged deck, it cut the window from 64 to 53 CPU-seconds at 50 steps a cycle and from 155 to 141 at 200, but it moved the decisions far more than the step limit does:

| Run of the window | n1, n2 (of 100) |
|---|---|
| 50 steps a cycle | 46, 96 |
| 50 steps a cycle, bypass | 41, 94 |
| 200 steps a cycle | 40, 93 |
| 200 steps a cycle, bypass | 24, 90 |

Bypass skips a transistor's evaluation while its voltages move less than the tolerances, most likely the regime in which the comparator resolves its decision from a few millivolts between its two sides. The monitor decks therefore run without it.

## Where the time goes

A full run at tt with 10 ps of jitter and 1,000 comparisons in each trim state (`signoff sim benches/monitor.toml monitor --corner tt --at sigma_ps=10 -j 1`) took 17.9 CPU-minutes, the same as the run recorded in the note on the run cost:

| Part | Cycles | CPU time |
|---|---|---|
| Main line search, four short runs | | 11 s |
| Centring windows, five of 218 cycles | 1,090 | 332 s |
| The two 1,000-comparison windows, one run | 2,018 | 598 s |
| Two rings at 2.5 ps, 50 ns each | | 129 s |

At about 0.29 CPU-seconds a cycle, the 2,018 cycles of the two long windows alone take 10 minutes. A run inside 5 minutes would need about a third of the iterations a cycle, which no step limit gives.
