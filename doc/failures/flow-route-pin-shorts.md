# Detailed routing stuck on pin shorts

The second flow run placed the control logic at 40% utilisation with plain global placement and no cell padding. The detailed router came down from 570 violations to 4 in five iterations and then stayed at 4 (two met1 shorts between the pin nets of neighbouring cells and two met1 spacing errors) through its stubborn-tile iterations. Each of those took several CPU-minutes and more memory, and the run was stopped after 14 minutes without a result.

The flow now places at 30% utilisation with one free site on each side of every cell, in global and in detailed placement, so neighbouring cells no longer abut. The router also stops after 16 iterations, so that a route which cannot close ends the run with its violations counted instead of running on. With these settings the route is clean after six iterations.

Run: `signoff sim signoff/quad_dll.toml flow` (stopped), then the same with the padding, no corner (routed layout).
