# Setup slack of the logic at the slow corner

The control logic synthesises to 258 flip-flops, two kit clock gates and about 1,200 cells on sky130hd. `clk_logic` is timed at 4.76 ns (ck_in at 840 MHz divided by four) with the kit's slow Liberty (`ss_100C_1v60`, the nearest the PDK has to the specification's slow corner at 1.71 V and 125 C) and a 5% late derate. At that corner a flip-flop's clock-to-output delay is about 0.85 ns and a full-adder carry about 0.75 ns, roughly twice the typical values, so a 210 MHz cycle holds about ten gates.

Three logic cones are longer than that, and the flow cannot close them by sizing and buffering:

| Cone | Logic in one cycle |
|---|---|
| Monitor centring step (`centre`) | `first_count + event_count`, the range compare with 85 and 115, and `centre` plus or minus `step` |
| Monitor pass bit (`mon_pass`) | the 10-bit compares `n1 <= n1_max` and `n2 >= n2_min` |
| Search time-out (`search_count`) | 12-bit increment and the time-out decode into the next state and the counter's own enable |

| Run | Flow settings | Worst setup slack (routed) |
|---|---|---|
| 1 | stock settings, the kit's adder cells | -4.03 ns, centring step |
| 3 | adders built by ABC from gates, plain placement with padding | -2.05 ns, pass bit |
| 4 | the same with 2 ns APB budgets | -2.05 ns, pass bit |
| 5 | the same with a tree of `clkbuf_4` | -2.12 ns, pass bit |

Mapping the adders from gates removed the slow ripple of the kit's full adders, which was worth about 2 ns. The later runs changed the port budgets and the clock tree and moved the slack by less than 0.1 ns. What is left is logic depth, so the fix belongs in the RTL. On the routed layout of run 4 the typical Liberty gives +1.22 ns of setup slack. Every one of the three cones has inputs that are static for a cycle or more before they are used (the counts are read after `READ_WAIT`, and `n1` and `n2` are held from the end of their windows), so each can be split by one register: the centring sum and its two compares one cycle before the step, the two pass compares one cycle before the finish, and the time-out decoded one count early into a flip-flop. Until the RTL has those stages, `setup_slack` stays open with the best figure above.

Runs: `flow/run.sh` with the bench's timing sessions for run 1, then `signoff sim signoff/quad_dll.toml flow` (routed layout, OpenSTA at the slow and fast corners).
