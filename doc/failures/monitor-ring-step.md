# Ring periods that follow the time step

The `replica` bench at ff first put the ring's trim step 14.7% below the comparator's (9.03 against 10.58 ps), while scratch runs of the delay pair put the comparator's rising and falling steps within 9% of each other. We reran the ring part of that deck with a 2 ps step in place of 10 ps. The ring period with trim low moved from 3771.1 to 3747.6 ps, and the ring's step from 9.03 to 11.45 ps, 8.2% above the comparator's. Each ring period is the sum of about 22 edges through the mux, the splitter, the dummy, four stages and the edge stages, and the step limit moves every one of them a little the same way.

The ring runs of the `monitor` bench now take a tenth of the comparison run's step limit (2.5 ps at the bench's 50 steps a cycle). The ring's trim step against the comparator path's (`ring_against_path_pct`, with `replica_code16_ps` beside it) comes from the `replica_ring` bench of the monitor's configuration, run by `make monitor`, whose rings run at 5 ps, which moved that step by 0.01 ps against 2 ps at tt. Those rings and the code 16 runs used to sit in the `replica` bench of CI, where they took about two thirds of its CPU time (2.2 of 3.2 CPU-minutes at tt) for printed figures alone. The remaining difference between the ring's step and the comparator's at ff is the mixed-edge effect described in the note on trim edges.
