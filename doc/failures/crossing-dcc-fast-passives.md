# Corrector slow to settle with slow devices and low capacitance

At `ss_fast_rc` (ss devices, 1.71 V, 125 C, low resistors and capacitors) the corrector bench with 40% input gives a residual of +3.22% (against 0.7%), settles in 85.1 ns (against 60 ns) and leaves ck_in high for 88.1% of the hold (against 20 to 80%). With 50% input it settles in 81.4 ns. Every row holds at `ff_hot_low` and `ff_slow_rc` (`make crossings`, dcc bench, schematic). At `ss_cold` the bench has no clock, because the receiver gives none at 0.4 V peak-to-peak (`crossing-receiver-cold-small-swing.md`).

The receiver gives 43.6% duty at this crossing, inside the corrector's range. The misses look like the limit cycle at ss described in `clock-dcc-integrator-gain.md`, which the lower capacitance at this crossing may make faster and larger. The corrector's nodes were not probed, and it was not changed here.

On the corrector with its four-unit integrator tail the same case read -0.26% and 68.9 ns with 40% input (`signoff sim benches/crossings.toml dcc --corner ss_cold,ff_hot_low,ss_fast_rc,ff_slow_rc -j 2 --samples 0`, schematic, before the low-threshold receiver). With the low-threshold receiver, which gives 48.8% there with 40% input, it reads -0.28% and 17.6 ns, and every row holds at this crossing.
