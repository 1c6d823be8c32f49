# Buffer first stage two and four times wider

With the whole first stage of `out_buffer` (and so `tap_load`) scaled up, both devices grow, although only the NMOS sets the spread of the rising phases (`buffer-first-stage-pmos.md`). The figures come from a scratch copy of the `phases` deck that also prints the tap edges, on the bench's 30 samples at tt (extracted line, buffers from their schematic). The input capacitance is the charge that one buffer input takes over a full 325 ps ramp at tt without mismatch, divided by the swing.

| First stage PMOS/NMOS (um) | Tap input capacitance | Buffer delay, rms over samples | Outputs, mean plus 3 sigma |
|---|---|---|---|
| 1/0.5, as drawn before | 1.92 fF | 6.1 to 8.4 ps | 9.49 degrees |
| 2/1 | 3.79 fF | 2.5 to 4.2 ps | 5.05 degrees |
| 4/2 | 7.55 fF | 1.8 to 2.7 ps | 4.11 degrees |

At 2/1 the row was still missed. At 4/2 it was met, but every tap carried 5.6 fF more, which slowed the line so much that most samples locked one band lower, and by the charge alone the ten taps would draw about 0.15 mW more at 800 MHz, beyond the buffers' share of the power margin. A longer NMOS alone meets the row for 1.2 fF a tap (`phases-buffers-left-out.md`), so neither scaled stage was kept.
