# Wider minimum-length buffer NMOS skews the phases' duty

Only the first stage's NMOS sets the spread of the rising phases (`buffer-first-stage-pmos.md`), so the first fix widened it at 0.15 um, with the PMOS left at 1 um. The mismatch figures come from a scratch copy of the `phases` deck that also prints the tap edges, on the bench's 30 samples at tt (extracted line, buffers from their schematic). The input capacitance is the charge that one buffer input takes over a full 325 ps ramp at tt without mismatch, divided by the swing.

| First stage NMOS | Tap input capacitance | Buffer delay, mean | Buffer delay, rms over samples | Outputs, mean plus 3 sigma |
|---|---|---|---|---|
| 0.5 um, as drawn before | 1.92 fF | 229 ps | 6.1 to 8.4 ps | 9.49 degrees |
| 1 um | 2.67 fF | 200 ps | 2.7 to 4.2 ps | 4.96 degrees |
| 1.25 um | 3.05 fF | 192 ps | 2.4 to 3.5 ps | 4.41 degrees |
| 1.5 um | 3.43 fF | 187 ps | 1.9 to 3.0 ps | 4.14 degrees |
| 2 um | 4.19 fF | 179 ps | 1.8 to 2.9 ps | 4.00 degrees |

At 1.25 um the `phases` bench met the row at 4.41 degrees, and the `power` bench read 4.915 mW at tt, 0.071 mW above the buffer before. The stronger NMOS lowers the stage's threshold, though, and on the line's slow tap edge that moves the rising output earlier and the falling one later. On the line held open at tt (band 0, vctrl 0.84 V, `ck_in` at 50.5%), `ref_buf` came out at 53.6% where the old buffer gave 49.6%. The corrector holds `ref_buf` at half of vdd, so it ran `ck_in` that much shorter, and in the loop the outputs then lost about half a percent of duty at each stage behind `ref_buf`.

| Loop at 800 MHz, 40% input, -30 degrees, extracted line | Old buffer | NMOS 1.25 um |
|---|---|---|
| Output duty, tt | 49.34 to 49.93% | 48.15 to 49.69% |
| Output duty, ss | 49.10 to 49.53% | 47.66 to 49.18% |
| Hold error, ss | 11.13 ps | 15.95 ps |

The `duty` row failed at ss (48 to 52%), so the change was not kept. The fix keeps the NMOS near its old strength and takes the area in its length instead (`phases-buffers-left-out.md`).
