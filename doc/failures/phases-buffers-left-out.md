# Mismatch bench judged the line's taps, not the output phases

The `phases` bench loaded every tap with `tap_load`, the output buffer's first stage alone, and took the quadrature spacings at the taps `t0` and `p1` to `p4`. The samplers are clocked by `ph0` to `ph270`, after the buffers, and the detector compares `ref_buf` with `ph0`, so each buffer's own mismatch was outside the row. Without mismatch the buffers are equal and leaving them out did not move the figure, which is why the bench passed at 3.50 degrees.

The bench now holds the four output buffers and the reference buffer with 50 fF each and the five complement tap loads, as the top level does, and searches the band and `vctrl` until `ref_buf` to `ph0` is one period. On the same 30 samples at tt (`signoff sim signoff/quad_dll.toml phases --corner tt`, extracted line, buffers from their schematic) the two places read as follows.

| Where the spacings are taken | Mean plus 3 sigma of each sample's largest error |
|---|---|
| Line taps `t0`, `p1` to `p4` | 3.46 degrees |
| Outputs `ph0` to `ph270`, lock at the detector's inputs | 9.49 degrees |

Each buffer's delay from its tap to its output, about 229 ps at 50%, varies by 6.1 to 8.4 ps rms between samples. The first stage is a minimum-length inverter of 1 and 0.5 um, and the tap edge that drives it takes about 195 ps from 20 to 80%, so the stage's threshold mismatch turns straight into delay. The reference buffer's share moves the lock point and so lands on `ph0` to `ph90`. The row is open until the buffer is mended.
