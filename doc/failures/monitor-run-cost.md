# Monitor run over its CPU budget

This one is open. One `monitor` run is allowed 5 CPU-minutes. The run at tt with 10 ps of jitter (`signoff sim signoff/quad_dll.toml monitor --corner tt --at sigma_ps=10`, schematic) took 17.9 CPU-minutes, of which the line search took about 1.5, five centring windows of 216 cycles about 5.5, the 2,016 cycles of the two 1,000-comparison windows about 9, and the two rings at a 2.5 ps step the rest. A cost test of 216 cycles at tt measured 64 accepted steps a cycle at the 50-step limit, about 5 Newton iterations a step and 3.7 ms an iteration on the 400 or so transistors of the delay pair, the comparator and their loads.

The deck already holds only the delay pair, the comparator and their next stages, with `vctrl` on a source, the event counter reduced to its first bit and the main line left to the short search decks. What is left to cut is the step count, which the convergence target must judge first, and the centring windows, whose number falls with a centring step that suits the search window (`doc/failures/monitor-centring-tracking.md`). At about 0.27 CPU-seconds a cycle, the 2,016 cycles of the two windows alone cost about 9 CPU-minutes, so 5 minutes cannot be reached on this deck without fewer steps a cycle.

The same run on this version took 17.9 CPU-minutes again: 0.2 for the line search, 5.5 for the five centring windows, 10.0 for the two long windows and 2.2 for the rings. A limit of 25 steps a cycle cut the accepted steps by a quarter but not the Newton iterations, so the windows cost the same (`doc/failures/monitor-step-limit.md`).

Three cuts have now been tried and recorded, and none is in the bench: a limit of 25 steps a cycle saved no iterations, device bypass saved a sixth of a window's time but moved its decisions by up to 16 of 100 (`doc/failures/monitor-step-limit.md`), and a 5 ps ring step saved about a CPU-minute but moved a ring count at ss (`doc/failures/monitor-ring-step.md`). The best figure is therefore the bench as it stands, 15.5 CPU-minutes at ss, 17.9 at tt and 23.1 at ff with 10 ps of jitter. The comparisons also need more steps a cycle rather than fewer (`doc/monitor_convergence.md`), so the budget can only be met by simulating fewer devices or fewer cycles, not by a cheaper time step.
