# Line bias: delay gain halves at the top of the control range at ss

At ss band 0 is the only band that reaches 800 MHz, and it does so only at 0.99 V. There the line's delay gain K_DL was 777 ps/V against 1244 ps/V at 700 MHz (0.82 V), so the loop gain a fell to 0.069 a cycle and the model's bandwidth to 10.8 MHz against the 15 MHz floor. At tt and 600 MHz the loop already sat at its overshoot bound (a of 0.243 against 0.248), so the gain could not simply be raised everywhere.

## Cause

K_DL is the product of two slopes, the line's delay against the log of its starving current and the bias's log of that current against vctrl. We took them apart with two scratch decks on the old bias at ss. A DC sweep of `line_bias` put the log-slope of the replica current at 1.61 /V at 0.82 V and 1.43 /V at 0.99 V, so the bias lost only a tenth. A sweep of band 0 of the extracted line with the old bias gave the other slope.

| vctrl (V) | Replica current (uA) | Band 0 delay (ps) | Delay per unit of log current (ps) |
|---|---|---|---|
| 0.65 | 111 | 1686 | 1046 |
| 0.80 | 139 | 1468 | 837 |
| 0.90 | 164 | 1346 | 699 |
| 1.00 | 190 | 1255 | 540 |

As the current rises, the switches and the wiring hold a growing share of each stage's delay, so the part that the current controls shrinks by half between the lowest and highest lock points. More current at every vctrl would only move the lock point down to the same current, where the line gives the same slope. The bias must instead give a steeper log-slope at the current where ss locks 800 MHz (186 uA) than at the currents where tt and ff lock 600 MHz (122 to 138 uA).

## Fix

The NMOS branch is now three core units (0.5/0.3 um) and four thick-oxide units (`nfet_g5v0d10v5`, 2/0.5 um). The thick-oxide device conducts under 3 uA below 0.7 V at every corner and about 50 to 60 uA at 1 V, and it turns on earliest when hot, which is the ss corner. The control PMOS went from 0.7 to 0.6 um, so the slope at the bottom of the range is lower. At ss the log-slope at 186 uA rose from 1.43 to 2.20 /V, and the 800 MHz lock point moved from 0.987 to 0.931 V, where the pump's charge near lock is that of 82 uA instead of 76 uA.

We chose the sizes with a quick estimate before running the model. It scaled each point's a by the ratio of the bias's log-slopes at the same current (DC sweeps of the bias alone) and by the pump's current at the new lock vctrl. The variants came out like this:

| Variant | Best margin to the nearest bound of a, over the nine points |
|---|---|
| Six to eight core NMOS units, three or four resistors | under 1.0, because tt at 600 MHz went above its overshoot bound |
| Core NMOS partly at minimum length (0.42/0.15 um), which turns on later | 1.06 |
| Thick-oxide NMOS as above | 1.15 |

The estimate came within 9% of the model at every point.

| Corner | MHz | Lock vctrl, before and after (V) | K_DL after (ps/V) | a, before and after | Overshoot after | Bandwidth, before and after (MHz) |
|---|---|---|---|---|---|---|
| tt | 600 | 0.648, 0.635 | 1363 | 0.243, 0.191 | 1.35% | 40.1, 29.2 |
| tt | 700 | 0.699, 0.694 | 1107 | 0.187, 0.151 | 0.09% | 34.0, 25.6 |
| tt | 800 | 0.814, 0.819 | 1427 | 0.178, 0.185 | 2.33% | 37.0, 39.1 |
| ss | 600 | 0.661, 0.648 | 1373 | 0.168, 0.154 | 0.30% | 25.7, 22.8 |
| ss | 700 | 0.821, 0.807 | 1393 | 0.127, 0.143 | 0.09% | 20.5, 24.4 |
| ss | 800 | 0.987, 0.931 | 1213 | 0.069, 0.116 | 0% | 10.8, 20.9 |
| ff | 600 | 0.628, 0.606 | 1510 | 0.224, 0.169 | 0% | 34.4, 23.4 |
| ff | 700 | 0.634, 0.620 | 1343 | 0.176, 0.154 | 0% | 30.2, 25.0 |
| ff | 800 | 0.683, 0.674 | 1115 | 0.178, 0.140 | 0% | 35.9, 25.8 |

Every figure in the table is from `signoff sim signoff/quad_dll.toml model` at each corner, on the extracted line with every other block from its schematic. The gain now spans 0.116 to 0.191, 1.65 to 1. The added jitter at ss moved from 1.69 to 1.68 ps.

The band set still meets its rows on the extracted line: 211 to 937 MHz with 78% overlap at ss, 262 to 1214 MHz with 87% at tt and 341 to 1652 MHz with 93% at ff (`bands`), and `band_high_drawn` reads 937 MHz at ss. An `.ac` of the bias with two extracted lines as load (scratch deck) gives the same -3 dB points for `vbp` and `vbn` as before at each lock current (94.8 and 78.9 MHz at tt and 800 MHz, 88.6 and 72.3 MHz at ss and 800 MHz), because the replica diode and the lock current are unchanged. The bias draws 277.9 uA at the tt lock point for 800 MHz against 279.1 uA before (scratch operating point).

## Loop on transistors

We ran the `loop` bench at ss, 800 MHz, 40% input and -30 degrees with the old and the new bias (`signoff sim signoff/quad_dll.toml loop --corner ss --at freq_mhz=800 --at duty_in_pct=40 --at phase_error_deg=-30`, extracted line), and the new bias at tt.

| Run | Cycles from release to an error under 10 ps | Lock detect (cycles) | Hold error | Duty | Quadrature error |
|---|---|---|---|---|---|
| ss, old bias | about 40 | 48.06 | 27.0 ps | 48.7 to 49.7% | -1.05 to +0.73 degrees |
| ss, new bias | about 20 | 48.06 | 29.5 ps | 48.5 to 49.6% | -0.98 to +0.38 degrees |
| ss, new bias, search from band 0 | | 48.06 | 30.9 ps | 48.6 to 49.6% | -1.01 to +0.53 degrees |
| tt, new bias, started at -32.1 degrees | about 13 | 32.02 | 8.3 ps | 49.3 to 49.9% | -0.81 to +0.54 degrees |
| tt, new bias, search from band 0 | about 13 | 32.00 | 7.1 ps | 49.6 to 50.1% | -0.79 to +0.55 degrees |
| tt, new bias, 60% input, -30 degrees | | 31.99 | 7.3 ps | 49.8 to 50.0% | -0.44 to +0.41 degrees |
| tt, new bias, 60% input, +30 degrees | | 32.00 | 6.7 ps | 49.1 to 49.7% | -0.33 to +0.39 degrees |
| tt, new bias, 40% input, +30 degrees, repeated from 32.5 degrees | | 32.01 | 6.0 ps | 49.3 to 49.9% | -0.80 to +0.58 degrees |

The new bias halves the time that the ss loop takes to settle, but the hold error at ss is not set by the loop gain any more. In both ss runs the error sits within 11 ps of zero by lock detect, and three cycles later it swings to +23 or +24 ps and then to -27 ps (old) or -29 ps (new) and decays over about 15 cycles. That is the corrector, which is let go at lock and moves the rising edge of ck_in, and it falls inside the 20 cycles over which the bench takes the hold error. Lock detect came at the same instant with either bias, so the 48 cycles at ss are not set by the loop gain either. The first tt run started at -28.0 degrees and its repeat at -32.1 degrees against -30 asked, so the bench rejected it. Its figures are listed all the same. The bench presets that run at 0.888 V, where the new bias has a log-slope of 2.24 /V against 1.75 /V before, so a millivolt of preset error moves the start by a quarter more than it did.
