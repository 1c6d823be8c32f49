# Jitter monitor under mismatch

On a real die the replica and the locked main line differ by the mismatch of their eight stages, about 12 ps rms at 800 MHz, and the edge stages of the two comparator paths add a little more. The monitor removes that offset with its centring code before each measurement. The logic searches the code with 100-comparison windows until n1 + n2 lies within 100 ± 15, starting at code 16 and halving its step from 8, so the search ends on an odd code between 1 and 31. One code moves the delayed edge by 4.8 ps at tt, and the search's reach from code 1 to code 31 is -66.6 to +77.3 ps at tt, -116.0 to +121.1 ps at ss and -38.9 to +45.1 ps at ff (`replica` bench, schematic), so it covers a 3-sigma offset of 36 ps at every corner, at ff only just.

`make monitor-mismatch` runs the `monitor` bench at tt with 10 ps of injected period jitter under ten mismatch seeds, two runs at a time. Each run switches on the PDK's mismatch with its own seed, so the main line that sets `vctrl`, the replica, the edge stages and the comparator all carry their own mismatch, and the ring deck carries the same devices as the comparison deck. The bench then searches the centring code as the logic does, makes the 2,000 comparisons and reads sigma through the host driver. A run that fails (a count of 0 or 1,000, a centring search that ends outside its window, a ring count that does not fall with the trim) is kept in the table with its message, because those are the dies that the monitor cannot screen.

Each run costs about 18 CPU-minutes at tt, so the target is not part of the sign-off run.

## Readings

Written by `make monitor-mismatch` from the runs under `build/monitor_mismatch` (extracted main line, every other block from its schematic, tt).

| Run | Seed | Code | Missed | n1 | n2 | Drawn (ps) | Read (ps) | Error (%) |
|---|---|---|---|---|---|---|---|---|
| tt_mismatch_seed_1.0_sigma_ps_10.0 | 1 | 29 | 0 | 220 | 798 | 9.954 | 11.0181 | 10.69 |
| tt_mismatch_seed_10.0_sigma_ps_10.0 | 10 | 12 | 0 | 171 | 801 | 10.0411 | 10.0501 | 0.09 |
| tt_mismatch_seed_2.0_sigma_ps_10.0 | 2 | 9 | 0 | 264 | 872 | 9.954 | 10.6448 | 6.94 |
| tt_mismatch_seed_3.0_sigma_ps_10.0 | 3 | 4 | 0 | 210 | 857 | 10.0411 | 9.6408 | -3.987 |
| tt_mismatch_seed_4.0_sigma_ps_10.0 | 4 | 12 | 0 | 162 | 799 | 10.0411 | 10.1969 | 1.551 |
| tt_mismatch_seed_5.0_sigma_ps_10.0 | 5 | 3 | 0 | 204 | 800 | 9.954 | 10.7812 | 8.311 |
| tt_mismatch_seed_6.0_sigma_ps_10.0 | 6 | 14 | 0 | 226 | 838 | 10.2405 | 10.4295 | 1.846 |
| tt_mismatch_seed_7.0_sigma_ps_10.0 | 7 | 15 | 0 | 173 | 778 | 9.954 | 10.8095 | 8.595 |
| tt_mismatch_seed_8.0_sigma_ps_10.0 | 8 | 2 | 0 | 272 | 878 | 10.2405 | 10.5363 | 2.889 |
| tt_mismatch_seed_9.0_sigma_ps_10.0 | 9 | 9 | 0 | 260 | 864 | 9.954 | 10.5458 | 5.945 |

These runs were made on the line bias before its thick-oxide branch. Nine of the ten readings lie within 10% of the drawn jitter, from -4.0 to +8.6%, and seed 1 reads +10.7%. Every centring search ended inside its window. Each run took 22.8 to 26.8 CPU-minutes.
