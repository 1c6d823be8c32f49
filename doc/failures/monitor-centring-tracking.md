# Centring and trim steps that follow the corner

This one is open. The edge stages that carry the trim and centring loads are plain inverters, whose drive follows the process corner, while the line they sit behind is locked to one period at every corner. One centring code and the trim step therefore change in proportion to the inverters' delay per femtofarad, not to the line's. The `replica` bench (schematic, 800 MHz, band and vctrl of lock), which then ran the rings as well, measured the figures below. The ring's step against the comparator's now comes from the `replica_ring` bench through `make monitor`.

| Corner | Centring step | Trim step (d2 - d1) | Replica minus main, codes 1 and 31 | Ring step against the comparator's |
|---|---|---|---|---|
| tt | 4.80 ps | 18.4 ps | -66.6 and +77.3 ps | -1.6% (10 ps ring step) |
| ss | 7.95 ps | 30.4 ps | -116.0 and +121.1 ps | +1.3% (10 ps ring step) |
| ff | 2.80 ps | 10.6 ps | -38.9 and +45.1 ps | +8.2% at a 2 ps ring step, -14.7% at 10 ps |

The range covers three sigma of the replica against the main line at every corner, but only just at ff. The step is the larger problem. The logic accepts a code when n1 + n2 lies within 100 ± 15 of 200 comparisons, which at 10 ps of jitter is a band about 3.5 ps wide, and at tt the search ran 16, 8, 12, 14, 15 with sums of 134, 1, 28, 61 and 83, so it ended on code 15 with `centre_missed` set. At ss the step is wider still.

The way out is a step that follows the locked line: edge stages starved from `vbn` and `vbp` like the line's own, strong enough to swing fully at 800 MHz, so that a femtofarad costs the same share of a period at every corner. Their starving devices would add gate area on `vbp`, which the loop's bias also drives, so that has to be weighed with the loop. The three recorded attempts are the trim on the replica's p4, the trim behind one inverter, and the split over two equal inverters (see the notes on the replica offset and the trim edges).

The runs of this version at 10 ps (`signoff sim benches/monitor.toml monitor --corner tt,ss,ff --at sigma_ps=10`, one corner at a time, extracted delay line) searched as follows, each window giving n1 and n2 of 100:

| Corner | Codes and counts | Result |
|---|---|---|
| tt | 16 (46, 96), 8 (0, 1), 12 (3, 29), 14 (7, 60), 15 (20, 79) | code 15, inside the band |
| ss | 16 (31, 98), 8 (0, 0), 12 (0, 10), 14 (0, 57), 15 (1, 82) | code 15, `centre_missed` set |
| ff | 16 (65, 90), 8 (1, 14), 12 (14, 50), 14 (28, 63) | code 14, inside the band |

At tt the last window's sum of 99 lies within the band only at 50 steps a cycle, and the same search at 200 steps ended with a sum of 76 and `centre_missed` set (`doc/monitor_convergence.md`).
