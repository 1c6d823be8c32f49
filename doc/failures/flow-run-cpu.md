# Flow run over its CPU budget

The first run of the stock flow on the control logic, with its default settings, took 21.4 CPU-minutes against the 10 planned for it. Three stages held most of it:

| Stage | CPU seconds |
|---|---|
| global placement, routability and timing modes, 8 threads | 380 |
| global routing with its timing repair | 389 |
| detailed routing | 437 |

Global placement ran its timing and routability loops for about 1,300 cells, and the repair after global routing worked for minutes on setup paths it could not close (`doc/failures/flow-slow-corner-setup.md`). We now run the flow on two threads, with plain global placement and without the repair after global routing. Hold is repaired once the clock tree is built, with a 50 ps margin, and the routed slack at the fast corner stays positive. The third run, the first to finish with these settings, took 12.5 CPU-minutes of the bench. Its global placement took 8 CPU-seconds, and about half of the rest went to the router's pin access, which runs three times (before global routing, before detailed routing, and again after the antenna repair reroutes). The three later runs with the same placement and routing settings took 6.3 to 8.7 CPU-minutes, varying with the load that other jobs put on the machine.

Run: `signoff sim signoff/quad_dll.toml flow`, no corner (routed layout).
