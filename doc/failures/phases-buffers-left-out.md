# Mismatch bench judged the line's taps, not the output phases

The `phases` bench loaded every tap with `tap_load`, the output buffer's first stage alone, and took the quadrature spacings at the taps `t0` and `p1` to `p4`. The samplers are clocked by `ph0` to `ph270`, after the buffers, and the detector compares `ref_buf` with `ph0`, so each buffer's own mismatch was outside the row. Without mismatch the buffers are equal and leaving them out did not move the figure, which is why the bench passed at 3.50 degrees.

The bench now holds the four output buffers and the reference buffer with 50 fF each and the five complement tap loads, as the top level does, and searches the band and `vctrl` until `ref_buf` to `ph0` is one period. On the same 30 samples at tt (`signoff sim signoff/quad_dll.toml phases --corner tt`, extracted line, buffers from their schematic) the two places read as follows.

| Where the spacings are taken | Mean plus 3 sigma of each sample's largest error |
|---|---|
| Line taps `t0`, `p1` to `p4` | 3.46 degrees |
| Outputs `ph0` to `ph270`, lock at the detector's inputs | 9.49 degrees |

Each buffer's delay from its tap to its output, about 229 ps at 50%, varies by 6.1 to 8.4 ps rms between samples. The first stage is a minimum-length inverter of 1 and 0.5 um, and the tap edge that drives it takes about 195 ps from 20 to 80%, so the stage's threshold mismatch turns straight into delay. The reference buffer's share moves the lock point and so lands on `ph0` to `ph90`.

## Fix

The rising phases start where the tap's rising edge turns on the first stage's NMOS, and that device alone sets the spread. A wider PMOS, a lighter second stage, the whole stage scaled up and a wider NMOS at minimum length are recorded in `buffer-first-stage-pmos.md`, `buffer-first-stage-both-devices.md` and `buffer-first-stage-short-nmos.md`. The last met the row but lowered the stage's threshold, which skewed the outputs' duty in the loop. The NMOS is now 0.8 um wide and 0.3 um long, three times the old area at about the old strength, in `out_buffer`, in `tap_load` and in the monitor front end's two copies of that stage, which load the replica's first and last taps as the main line's are loaded.

The table comes from a scratch copy of the deck that also prints the tap edges, on the same 30 samples. The input capacitance is the charge that one buffer input takes over a full 325 ps ramp at tt without mismatch, divided by the swing, and the duty is that of `ref_buf` on the line held open at tt (band 0, vctrl 0.84 V, `ck_in` at 50.5%), where the old buffer gave 49.6%.

| First stage PMOS, NMOS (W/L, um) | Tap input capacitance | Open-loop `ref_buf` duty | Buffer delay, rms over samples | Outputs, mean plus 3 sigma |
|---|---|---|---|---|
| 1/0.15, 0.5/0.15, as drawn before | 1.92 fF | 49.6% | 6.1 to 8.4 ps | 9.49 degrees |
| 1/0.15, 0.75/0.3 | 2.98 fF | 49.9% | 2.2 to 3.5 ps | 4.87 degrees |
| 1/0.15, 0.8/0.3, kept | 3.11 fF | 50.0% | 2.1 to 3.3 ps | 4.72 degrees |
| 1/0.15, 0.85/0.35 | 3.48 fF | 50.0% | 1.9 to 3.0 ps | 4.66 degrees |
| 1.25/0.15, 1/0.3 | 3.88 fF | 49.7% | 1.7 to 2.8 ps | 4.34 degrees |
| 2/0.15, 1.25/0.15 | 4.17 fF | 50.5% | 2.2 to 3.6 ps | 4.59 degrees |

At 0.75 um the row was met by only 0.13 degree, not much more than the 0.16 degree that a longer settle moves a spacing, so we kept 0.8 um. The wider and longer devices buy margin at more load on every tap, which slows band 0 and costs power. The bench itself reads 4.72 degrees (`signoff sim signoff/quad_dll.toml phases --corner tt`), with the output edges unchanged at 65 ps rising and 49 ps falling.
