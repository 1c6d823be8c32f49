# Receiver without output at slow process and -40 C

At `ss_cold` (ss devices, 1.71 V, -40 C, high resistors and capacitors) the receiver gives no clock from a 0.4 V peak-to-peak input at either common mode, while 1.2 V peak-to-peak gives 54.7% duty (`make crossings`, clock_rx bench, schematic). At 0.6 V common mode the amplifier's output swings by only about 0.15 V a half cycle and drifts upward by about 0.4 V between 38 and 65 ns of the run, so the output inverter stays low (a scratch copy of the bench's run at that point, probing `amp`).

The self-biased amplifier stacks a PMOS tail, a PMOS input, an NMOS input and an NMOS tail across 1.71 V. At -40 C on slow devices the two thresholds and two saturation drops leave it very little current, so its gain at 800 MHz collapses. The corrector bench, which takes its clock through the receiver at 0.4 V peak-to-peak, has no clock there either.

Behind the coupling capacitors the amplifier's inputs rest at about half the supply, so the PMOS pair has at most 0.85 V of gate drive, about its threshold at `ss_cold`, and the operating point puts 5.4 uA through the whole receiver. Three attempts were made in scratch copies (clock_rx bench, all seven corners and crossings), and none is kept:

| Attempt | `ss_cold`, 0.4 and 1.2 V peak-to-peak | Elsewhere |
|---|---|---|
| low-threshold NMOS (`nfet_01v8_lvt`, same sizes) for the NMOS pair and tail | no regular output | not run |
| the same, with the inputs biased at 0.42 of the supply | 66.1%, 65.9% | 48.8 to 54.9% |
| the same, with the inputs biased at 0.46 of the supply | 65.4%, 60.1% | 49.2 to 54.0% |

The lower input bias lets the PMOS pair conduct and the receiver toggles at `ss_cold`, but its output there stays high for about two thirds of the cycle, because the low-threshold NMOS side now pulls down much faster than the PMOS side pulls up. The row allows 44 to 56%. The plain PMOS is the weak side there. At ss and -40 C its threshold is close to 1 V (1 uA per um of width at 0.9 V of gate drive, against 16 uA for the plain NMOS), so the NMOS and PMOS thresholds together take the whole 1.71 V. The receiver now has `pfet_01v8_lvt` devices in its PMOS pair and tail (w=2 and w=4 at the kit's 0.35 um minimum length), a 1.5 um output inverter a side and an input offset of about 12 mV, with the NMOS side as before. On the clock_rx bench at `ss_cold` (`signoff sim benches/crossings.toml clock_rx --corner ss_cold,ff_hot_low,ss_fast_rc,ff_slow_rc -j 2 --samples 0`, schematic) it gives 57.04% at 0.4 V peak-to-peak and 55.27% at 1.2 V, so the 0.4 V case is still open, 1% outside the row. The corrector takes that offset out, and the corrector bench meets every row at `ss_cold` at 0.4 V as well (doc/crossings.md).
