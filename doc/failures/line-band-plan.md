# Delay line: band set short of 840 MHz at ss

The first-cut band set did not reach 840 MHz inside the control window at ss (1.71 V, 125 C). With the thresholds of the reworked `vctrl_window`, moved inward by their offsets (0.610 to 1.154 V at ss), band 0 ran from 314 to 706 MHz at ss and from 371 to 945 MHz at tt. These figures and those of the first two attempts below come from scratch runs of the `bands` bench's own measurement on bands 0 and 15 only (schematic). The bank also spread the bands over about 3:1, so band 0 alone covered 570 to 840 MHz at every corner and the loop locked anywhere from the bottom to the top of the window.

In the first attempt the starving devices went from 12 and 3 um to 16 and 4 um, which also improves the stage delay sigma under mismatch. Band 0 then reached 824 MHz at ss, still short. At the top of the window the minimum-length switches in series with the starving devices limit the current, so the extra width bought less than its third.

In the second attempt the bank switches were narrowed from 0.5, 1, 2 and 4 um to 0.42, 0.42, 0.5 and 1 um. An off switch leaves its drain junction in series with its capacitor, so the wide switches had loaded every node in every band. Band 0 then reached 1,031 MHz at ss and band 15 came down to 223 MHz at ff, which meets the rows. But the loop would lock near the low threshold in every band, where the control curve is steep, and the delay gain at lock came out between 1.3 and 3.7 ns/V at ss and tt, about 2.8:1.

The third attempt is the present design. `line_bias` has a 16 kOhm resistor a unit (from 24 kOhm) and a 0.7 um control PMOS (from 1 um), which keeps the log-slope of the starving current within about 1.5:1 from 0.62 to 1.0 V at every corner. The `bands` bench gives:

| Corner | f_low_mhz | f_high_mhz | overlap_pct | Delay gain at lock, 570 to 840 MHz |
|---|---|---|---|---|
| tt | 270.6 | 1,415.9 | 69.2 | 1.13 to 1.82 ns/V |
| ss | 208.1 | 1,066.9 | 44.9 | 0.83 to 1.38 ns/V |
| ff | 363.8 | 1,925.3 | 82.9 | 1.43 to 2.25 ns/V |

The delay gain at lock is estimated from each band's four points, for the band in which the logic's search stops (the first whose delay at the low threshold reaches one period). The line and its bias draw 1.68 mW at tt when locked at 800 MHz (band 2, 0.743 V, `line_delay` bench), against 1.74 mW for the first cut at its lock point (band 0, 1.0 V).

The band rows are met with margin at every corner. The spread of the delay gain at lock is not. Over 570 to 840 MHz it spans 0.83 to 2.25 ns/V, 2.7:1, and over 600 to 800 MHz 0.88 to 2.11 ns/V, 2.4:1, while a loop gain of 0.2 to 0.3 with one fixed Icp/C needs 1.5:1. The period alone accounts for 1.33:1 over 600 to 800 MHz. Most of the rest is the corner, because near the low threshold the line's log-slope is steeper at ff than at ss.
