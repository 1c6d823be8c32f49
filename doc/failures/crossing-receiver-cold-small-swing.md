# Receiver without output at slow process and -40 C

At `ss_cold` (ss devices, 1.71 V, -40 C, high resistors and capacitors) the receiver gives no clock from a 0.4 V peak-to-peak input at either common mode, while 1.2 V peak-to-peak gives 54.7% duty (`make crossings`, clock_rx bench, schematic). At 0.6 V common mode the amplifier's output swings by only about 0.15 V a half cycle and drifts upward by about 0.4 V between 38 and 65 ns of the run, so the output inverter stays low (a scratch copy of the bench's run at that point, probing `amp`).

The self-biased amplifier stacks a PMOS tail, a PMOS input, an NMOS input and an NMOS tail across 1.71 V. At -40 C on slow devices the two thresholds and two saturation drops leave it very little current, so its gain at 800 MHz collapses. The corrector bench, which takes its clock through the receiver at 0.4 V peak-to-peak, has no clock there either.

One attempt was made in a scratch copy: low-threshold NMOS (`nfet_01v8_lvt`, same sizes) for the NMOS pair and tail. The output still gave no regular edges at that point. The low-threshold PMOS has a minimum length of 0.35 um, too slow for the PMOS pair at 800 MHz, so the next attempt would lower the stack itself, for example an NMOS-input stage with a PMOS mirror load ahead of the complementary stage. The receiver is unchanged, and the case stays open.
