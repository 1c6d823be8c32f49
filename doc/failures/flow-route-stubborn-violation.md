# One routing violation that holds the router for minutes

This one is open. The detailed router starts the logic from about 550 violations, most of them met1 shorts and spacing errors at pin access, and is down to one or two by its fifth iteration. The last one then survives the guide-tile iterations, and a stubborn-tiles iteration with its larger rip-up region clears it. In the sign-off run that iteration took 3.5 of the router's 9.5 CPU-minutes on two threads, and in a later run on one thread 2.6 CPU-minutes.

The last violation is a met1 spacing error at the access pad of input B1 of an `a222oi_1` (net `_0594_`), and the one cleared an iteration earlier sits in another `a222oi_1`. That cell has four of its inputs side by side on li1 at a 0.48 um pitch and at one height, so the met1 pads that the router drops on neighbouring inputs leave little room for a met1 wire to pass between them. The crowding comes from the global router as well, which put 27% of met1's capacity into signal guides, on the layer that also holds every pin's access pad and the rails. Placement density is not the cause, because the logic is placed at 30% utilisation with a free site beside every cell, and the violation lies inside one cell.

We tried three changes, the last at two settings, each a full flow run on one thread (`flow/run.sh` settings in a scratch work folder, figures read by the flow bench's own functions, routed layout):

| Change | First-pass violations | Last violation | Stubborn iteration, CPU s | Detailed routing, CPU s | Setup, hold slack (ns) | Power (mW) |
|---|---|---|---|---|---|---|
| None | 548 | met1 spacing, `a222oi_1` input | 156 | 279 | +0.162, +0.104 | 0.701 |
| Signal routing from met2 up | 2478 | run stopped | | | | |
| No `a222oi_1` in synthesis | 556 | met1 short | 153 | 238 | +0.193, +0.115 | 0.727 |
| met1 global routing adjustment 0.6 in place of 0.2 | 404 | met2 spacing on a clock net | 49 | 143 | +0.192, +0.106 | 0.701 |
| met1 global routing adjustment 0.4 | 552 | three, cleared together | 127 | 251 | +0.175, +0.106 | 0.698 |

Routing from met2 up takes met1 away from the short jogs between pins as well, so every access needs a via stack, and the stacks of neighbouring pins collide. Dropping `a222oi_1` moves the last violation elsewhere. Cutting met1's share of the global routes with an adjustment of 0.6 moves about a quarter of the met1 demand to met3 and halves the detailed router's CPU time, and the last violation, now on met2, clears in a short stubborn iteration. An adjustment of 0.4 leaves the first pass as it was.

The adjustment of 0.6 also reroutes the wire from the `mon_clear` flip-flop to its output port, which sets the worst setup slack, and moves that slack by +0.03 ns, as dropping `a222oi_1` does. That is more than a tenth of its 0.162 ns margin, so it is not in the flow. The flow runs on one thread instead, which leaves the routed result exactly as it was. The adjustment of 0.6 is the change to take once the logic is next placed or routed anew, when the slack moves anyway.

Run: the flow of `flow/run.sh` with each change in a scratch work folder, one thread, and `signoff sim signoff/quad_dll.toml flow` on the flow as it stands (routed layout).
