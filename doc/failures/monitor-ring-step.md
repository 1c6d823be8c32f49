# Ring periods that follow the time step

The `replica` bench at ff first put the ring's trim step 14.7% below the comparator's (9.03 against 10.58 ps), while scratch runs of the delay pair put the comparator's rising and falling steps within 9% of each other. We reran the ring part of that deck with a 2 ps step in place of 10 ps. The ring period with trim low moved from 3771.1 to 3747.6 ps, and the ring's step from 9.03 to 11.45 ps, 8.2% above the comparator's. Each ring period is the sum of about 22 edges through the mux, the splitter, the dummy, four stages and the edge stages, and the step limit moves every one of them a little the same way.

The ring runs of the `monitor` bench now take a tenth of the comparison run's step limit (2.5 ps at the bench's 50 steps a cycle). The ring's trim step against the comparator path's (`ring_against_path_pct`, with `replica_code16_ps` beside it) comes from the `replica_ring` bench of the monitor's configuration, run by `make monitor`, whose rings run at 5 ps, which moved that step by 0.01 ps against 2 ps at tt. Those rings and the code 16 runs used to sit in the `replica` bench of CI, where they took about two thirds of its CPU time (2.2 of 3.2 CPU-minutes at tt) for printed figures alone. The remaining difference between the ring's step and the comparator's at ff is the mixed-edge effect described in the note on trim edges.

At tt the `monitor` bench's rings (code 15, vctrl of lock) were compared at three steps, from the runs of the convergence target and of the note on the step limit:

| Ring step | Ring period, trim low | Ring period, trim high | (ring1 - ring2) / 2 | Counts | CPU time, both rings |
|---|---|---|---|---|---|
| 5 ps | 4001.93 ps | 4038.48 ps | -18.28 ps | 5117, 5071 | 69 s |
| 2.5 ps | 4001.59 ps | 4038.16 ps | -18.29 ps | 5117, 5071 | 129 s |
| 0.625 ps | 4001.47 ps | 4038.05 ps | -18.29 ps | 5118, 5071 | not taken apart |

At tt the 2.5 ps step has converged to 0.12 ps of period and the 5 ps step to 0.46 ps, and the difference of the two periods hardly moves. The periods of single ring cycles vary by up to about 5 ps from one cycle to the next, in the same sequence at every step, most likely through the clock that keeps running on ck_in at 3.2 clock cycles a ring cycle. The six-cycle average of the bench therefore depends by up to about 1 ps on which cycles it takes. The ring parts of the ff and ss runs were then rerun by hand at other steps, from the decks of those runs (codes 14 and 15, vctrl of lock):

| Corner | Ring step | Ring periods, trim low and high | (ring1 - ring2) / 2 | Counts | CPU time, both rings |
|---|---|---|---|---|---|
| ff | 5 ps | 3786.06, 3807.17 ps | -10.56 ps | 5409, 5379 | 69 s |
| ff | 2.5 ps | 3785.70, 3806.82 ps | -10.56 ps | 5409, 5379 | about 135 s, in the run |
| ff | 1.25 ps | 3785.61, 3806.74 ps | -10.56 ps | 5409, 5379 | 222 s |
| ss | 5 ps | 4305.84, 4367.80 ps | -30.98 ps | 4756, 4688 | 62 s |
| ss | 2.5 ps | 4305.53, 4367.50 ps | -30.99 ps | 4756, 4689 | 112 s, in the run |

A 5 ps step would save about a CPU-minute a run, and it keeps the periods within 0.46 ps of the finest step at tt and ff. At ss, though, the high-trim period lies 0.17 ps from a count boundary (4367.67 ps), and the 5 ps step carries it across, which moves the counted delay step by 0.45 ps and the reading by about 1.5%. The rings therefore keep their 2.5 ps step.
