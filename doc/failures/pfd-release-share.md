# Release delay close to its share of the band start

The release delay Drel must stay above 200 ps at ff and below 70% of the shortest delay at which a band starts at the same corner. The pfd bench now runs the line beside the detector at band 0 and 1.2 V and prints that share. With the release chain of two 0.35 um inverters and two minimum ones, and the band plan of the line at the time, the bench gave:

| Corner | Drel (ps) | Band start (ps) | Share (%) |
|---|---|---|---|
| tt | 439 | 702 | 62.5 |
| ss | 614 | 925 | 66.4 |
| ff | 323 | 532 | 60.8 |

Every bound held, but the ss share was within 4 points of its limit. Drel scales with gate delay from ff to ss by 1.9, and the line's band start, whose bias tracks the process, by only 1.74. A faster band plan would have broken the share first.

The chain is now four minimum inverters. The pfd bench gives Drel of 337 ps at tt, 474 ps at ss and 252 ps at ff, which is 48.0%, 51.2% and 47.4% of the band start (schematic, `signoff sim signoff/quad_dll.toml pfd --corner tt`, and `ss`, `ff`). Both bounds now have about a quarter of margin. The loop's 600 MHz runs with a 30 degree preset have not been rerun with the shorter delay.
