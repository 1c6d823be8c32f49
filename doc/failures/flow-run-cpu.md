# Flow run over its CPU budget

The first run of the stock flow on the control logic, with its default settings, took 21.4 CPU-minutes against the 10 planned for it. Three stages held most of it:

| Stage | CPU seconds |
|---|---|
| global placement, routability and timing modes, 8 threads | 380 |
| global routing with its timing repair | 389 |
| detailed routing | 437 |

Global placement ran its timing and routability loops for about 1,300 cells, and the repair after global routing worked for minutes on setup paths it could not close (`doc/failures/flow-slow-corner-setup.md`). We now run the flow with plain global placement and without the repair after global routing. Hold is repaired once the clock tree is built, with a 50 ps margin, and the routed slack at the fast corner stays positive. The third run, the first to finish with these settings, took 12.5 CPU-minutes of the bench. Its global placement took 8 CPU-seconds, and about half of the rest went to the router's pin access, which runs three times (before global routing, before detailed routing, and again after the antenna repair reroutes). The three later runs with the same placement and routing settings took 6.3 to 8.7 CPU-minutes, varying with the load that other jobs put on the machine.

The flow then ran on two threads. Side by side on the same machine, the flow on one thread took 8.1 CPU-minutes against 8.8 on two, and routed exactly the same layout, with the same slack, violations and power. The difference is spread over the routing stages: global routing took 48 against 56 CPU-seconds, and detailed routing 386 against 412, of which the pin access took 43 against 50 and the first four iterations 116 against 133. So the flow now runs on one thread. The stubborn-tiles iteration that the router spends on its last violation is described in `doc/failures/flow-route-stubborn-violation.md`.

Run: `signoff sim signoff/quad_dll.toml flow`, no corner (routed layout).
