# Drawn line's band set ends near 570 MHz at ss and -40 C

At ss devices, 1.71 V and -40 C (`ss_cold`, resistors and capacitors high) the `bands` bench on the drawn line reached only 566.5 MHz at the top of band 0 and left 11.7% overlap, against 840 MHz and 20% (`signoff sim benches/crossings.toml bands --corner ss_cold --samples 0`, extracted line). Its band edges were 0.682 and 0.897 V. The 831 MHz that the crossings once gave came from the schematic line, which runs about 1.7 times faster than the drawn one, and the drawn line had not been run there.

Two causes add up at that crossing. The window's high threshold was a low-threshold PMOS drop below vdd in weak inversion, which grows by about 1.6 mV/K as the die cools, so it fell from 1.19 V at ss and 125 C to 0.93 V. And the line bias gives less current at a given vctrl when cold. Its thick-oxide branch turns on latest there, and its resistor floor loses a third of its current because vbp sits lower. Band 0 needed about 1.10 V for 800 MHz. The pump's up current, on the other hand, stays within 1% from 0.5 to 1.25 V at `ss_cold` (scratch DC sweep of `charge_pump` with up held on), so the window's top could rise there.

## Attempts

Each attempt ran the bench's own script (`benches/bands.py`) on the extracted line with the crossing's header, once as drawn and once with a scratch copy of `tap_load` four times wider, as the output buffers' first stage may become. The pump rows came from `signoff sim signoff/quad_dll.toml charge_pump --corner ss`.

| Attempt | Band 0 top at `ss_cold` | With `tap_load` four times wider | Why it was not kept |
|---|---|---|---|
| High threshold from a divider of 0.35 um resistors over an NMOS drop, bias unchanged | 863.9 MHz | 771.4 MHz | `window_high_mismatch` 8.9 mV against 7 mV |
| The same window, four 4/1 um thick-oxide units added to the bias | 937.1 MHz | 838.5 MHz | short with the wider load |
| Ten 4/1 um thick-oxide units in place of the four 2/0.5 um ones | 973.3 MHz | 869.7 MHz | `pump_preset_settled` 15.83 mV at ss against 10 mV |
| Four more 2/0.5 um thick-oxide units | not run | not run | `pump_preset_settled` 10.57 mV at ss |

The thick-oxide gates load vctrl. Ten 4/1 um units added about 104 fF at 1.06 V at ss (scratch `.ac` of the bias), and the pump's preset, which settled to 9.72 mV at ss before, no longer settled within 20 ns. Even 4 um2 more of thick oxide broke that row. More current at the top from core devices, on the other hand, steepens the control curve where tt locks 800 MHz. One more 0.5/0.3 um unit raised the loop gain there by an estimated 9%, and the model already allowed only 13% before 5% overshoot.

## Fix

The high threshold is now 4/11 of the way from one strongly inverted low-threshold NMOS diode (about 0.9 V at 5 uA, nearly flat in temperature) to vdd, through 0.69 um resistors. It reads 1.178 to 1.263 V over the sign-off corners and the four crossings, and its sigma under mismatch is 5.75 mV at tt. The line bias has one more core NMOS unit at minimum length, whose current at the top of the window rises when cold. It adds under 1 fF on vctrl, and the preset settles to 9.88 mV at ss.

At `ss_cold` the bench now gives 166.8 to 910.2 MHz with 83.4% overlap (`signoff sim benches/crossings.toml bands --corner ss_cold --samples 0`, extracted line). With the output buffers' first NMOS at 0.8 by 0.3 um, 3.1 fF on each tap instead of 1.9 fF, it gives 165.3 to 888.8 MHz with 84.0% overlap. With `tap_load` four times wider band 0 reaches 811.7 MHz there, short of 840 MHz, so a wider buffer input needs more reach from the line itself.
