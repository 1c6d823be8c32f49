# Wider buffer PMOS and a lighter second stage leave the phases' spread

The output phases missed the mismatch row at 9.49 degrees, with each output buffer's delay varying by 6.1 to 8.4 ps rms (`phases-buffers-left-out.md`). The first two tries kept the first stage's NMOS at 0.5 um and changed what sits around it. The figures come from a scratch copy of the `phases` deck that also prints the tap edges, on the bench's 30 samples at tt (extracted line, buffers from their schematic), with `tap_load` always equal to the first stage.

| First stage PMOS/NMOS (um) | Second stage PMOS/NMOS (um) | Buffer delay, mean | Buffer delay, rms over samples | Outputs, mean plus 3 sigma |
|---|---|---|---|---|
| 1/0.5, as drawn before | 1.5/0.75 | 229 ps | 6.1 to 8.4 ps | 9.49 degrees |
| 2/0.5 | 1.5/0.75 | 236 ps | 6.3 to 8.8 ps | 9.50 degrees |
| 1/0.5 | 1/0.5 | 242 ps | 5.9 to 8.5 ps | 9.64 degrees |

Neither moved the spread. The phases are spaced on their rising edges, and a rising output starts where the tap's slow rising edge turns the first NMOS on against a PMOS that is turning off. The PMOS is then only a load, and a lighter second stage only gives `a1` a faster edge once the NMOS has taken over. The NMOS itself is what must grow, and the fix is in `phases-buffers-left-out.md`.
