# Monitor bench convergence

The `monitor` bench makes its comparisons with at most 50 time steps a clock cycle (`steps`), and runs its two rings with a tenth of that step limit. `make monitor-convergence` repeats one point (tt, 10 ps of injected jitter, 100 comparisons in each trim state) at 200 steps a cycle and compares the reading and the delay step of the two runs. The reading may move by at most 0.1 ps and the delay step by at most 0.2 ps, a hundredth of each, and the target prints the centring code, the counts and the ring counts of both runs beside them.

## Record

The whole target has not been run on this version, so the comparison runs' step limit is not yet shown to hold. One part of the comparison was made by hand. The ring periods of the `replica` deck at ff (band 5, vctrl 0.7713 V, code 16) moved by about 23 ps between a 10 ps and a 2 ps step, and the ring's trim step moved from 9.03 to 11.45 ps (`doc/failures/monitor-ring-step.md`). The ring runs were therefore given a tenth of the comparison's step limit. The comparison runs take about 64 steps a cycle at the 50-step limit, so their steps are mostly set by the truncation error rather than by the limit.
