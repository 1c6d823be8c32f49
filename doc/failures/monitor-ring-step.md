# Ring periods that follow the time step

The `replica` bench at ff first put the ring's trim step 14.7% below the comparator's (9.03 against 10.58 ps), while scratch runs of the delay pair put the comparator's rising and falling steps within 9% of each other. We reran the ring part of that deck with a 2 ps step in place of 10 ps. The ring period with trim low moved from 3771.1 to 3747.6 ps, and the ring's step from 9.03 to 11.45 ps, 8.2% above the comparator's. Each ring period is the sum of about 22 edges through the mux, the splitter, the dummy, four stages and the edge stages, and the step limit moves every one of them a little the same way.

The ring runs of the `monitor` bench now take a tenth of the comparison run's step limit (2.5 ps at the bench's 50 steps a cycle), and the `replica` bench runs its rings at 2 ps. The remaining difference between the ring's step and the comparator's at ff is the mixed-edge effect described in the note on trim edges.

At tt the `monitor` bench's rings (code 15, vctrl of lock) were compared at three steps, from the runs of the convergence target and of the note on the step limit:

| Ring step | Ring period, trim low | Ring period, trim high | (ring1 - ring2) / 2 | Counts | CPU time, both rings |
|---|---|---|---|---|---|
| 5 ps | 4001.93 ps | 4038.48 ps | -18.28 ps | 5117, 5071 | 69 s |
| 2.5 ps | 4001.59 ps | 4038.16 ps | -18.29 ps | 5117, 5071 | 129 s |
| 0.625 ps | 4001.47 ps | 4038.05 ps | -18.29 ps | 5118, 5071 | not taken apart |

At tt the 2.5 ps step has converged to 0.12 ps of period and the 5 ps step to 0.46 ps, and the difference of the two periods hardly moves. The periods of single ring cycles vary by up to about 5 ps from one cycle to the next, in the same sequence at every step, most likely through the clock that keeps running on ck_in at 3.2 clock cycles a ring cycle. The six-cycle average of the bench therefore depends by up to about 1 ps on which cycles it takes. The step stays at 2.5 ps, since the ff corner, where the step moved the ring most, has not been compared.
