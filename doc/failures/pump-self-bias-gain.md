# Pump current mirrored from the line's starving current

The loop gain per cycle is a = Icp·K_DL/C, and with the pump's current from the beta multiplier it spans 0.138 to 0.339 over the corners and the 600 to 800 MHz band of lock (`model` bench, schematic, pump taken at 100 ps of lead). We looked at self-biasing the pump, so that its up and dn currents mirror the line's starving current, as a way to make a follow the line.

## Why it widens the spread

The starving current I is the current that `line_bias` sets in every stage from vctrl. The line's delay is about C_band·V/I plus a fixed part, so K_DL = (T − t_fixed)·(dI/dV)/I. With Icp = k·I the gain becomes a = k·K_DL·I/C, which is the present gain scaled by k·I over the present pump current. That current is highest where K_DL is already highest. A fast corner locks at a higher band, with more current and a larger controlled part of the period, and a slow corner the other way round.

We estimated the self-biased gain from measured data only. `signoff sim signoff/quad_dll.toml model` at each corner gave the lock band, lock vctrl, K_DL and a with the present pump, and a DC sweep of `line_bias` with one starving NMOS as its load gave the starving current at each lock vctrl (scratch deck, schematic). Each point's a was then scaled by the starving current over the present pump current, with k = 0.38 so that the two extremes lie evenly about 0.19.

| Corner | MHz | lock vctrl (V) | K_DL (ps/V) | a, present pump | starving current (uA) | a, self-biased estimate |
|---|---|---|---|---|---|---|
| tt | 600 | 0.663 | 1573 | 0.281 | 141.5 | 0.246 |
| tt | 700 | 0.608 | 1408 | 0.231 | 131.9 | 0.204 |
| tt | 800 | 0.608 | 1229 | 0.202 | 132.0 | 0.178 |
| ss | 600 | 0.659 | 1258 | 0.213 | 130.2 | 0.164 |
| ss | 700 | 0.681 | 1031 | 0.175 | 134.0 | 0.138 |
| ss | 800 | 0.619 | 814 | 0.138 | 123.6 | 0.100 |
| ff | 600 | 0.603 | 1968 | 0.339 | 147.3 | 0.359 |
| ff | 700 | 0.604 | 1766 | 0.304 | 147.3 | 0.323 |
| ff | 800 | 0.618 | 1384 | 0.238 | 150.3 | 0.258 |

The estimate puts the spread at 3.58:1 against 2.46:1. The beta multiplier already helps a little, because its current is about 22% higher at ss than at ff while the starving current at lock is 9 to 18% lower.

We then ran the `model` bench at the three corners on a scratch copy of the pump whose dn sink and replica sink take their gate from a one-unit copy of the `line_bias` control branch, mirrored 1:1 into a diode of four sink units, so that Icp is about 0.31 of the starving current (about 40 uA at 0.6 V at tt). The servo still sets the up current to match.

| Corner | a at 600, 700, 800 MHz, present pump | a, self-biased copy | bandwidth, self-biased copy |
|---|---|---|---|
| tt | 0.281, 0.231, 0.202 | 0.163, 0.121, 0.106 | 17.0, 14.4, 14.3 MHz |
| ss | 0.213, 0.175, 0.138 | 0.111, 0.091, 0.070 | 11.3, 10.6, 9.2 MHz |
| ff | 0.339, 0.304, 0.238 | 0.196, 0.184, 0.134 | 21.0, 22.7, 18.3 MHz |

The spread is 2.81:1, so the simulation confirms the direction of the estimate. The copy was sized low, which is why it misses the bandwidth row, but a different k scales every point alike. With its replica and mirror the copy draws about 50 uA more supply current than the present pump at 0.6 V, although its own current is 16 uA lower (scratch operating point). The design keeps its pump current from the beta multiplier.

The `line_bias` branch also draws 0.45 to 1.2 mW from 0.5 to 1.3 V at tt, mostly in its resistor floor, so a quarter-size replica of it inside the pump, with its mirror, would draw about 60 uA at lock. That is more than the power row's margin at tt.

## What would track the line

A constant a needs a pump current proportional to 1/K_DL, and K_DL spans 814 to 1968 ps/V over these points. A current proportional to the clock frequency, from a switched capacitor for example, would leave K_DL/T, which spans 0.65 to 1.24 here, so 1.9 to 1. The rest comes from the band of lock and the fixed part of the delay, which a loop-capacitor bank switched with the band code during preset could take out, but the pump would then need the band code as a port.

## Gain near lock with the present pump

The model takes the pump's current at 100 ps of lead. Near lock the pump gives more charge per ps of lead than its DC current, which a scratch deck of one detector and one pump shows with vctrl held at 0.63 V and fb moved by plus and minus 5, 10 and 20 ps (schematic).

| Corner | DC current | 5 ps | 10 ps | 20 ps | model's figure at 100 ps |
|---|---|---|---|---|---|
| tt | 55.9 uA | 116.1 uA | 112.9 uA | 107.8 uA | 57.0 to 61.5 uA |
| ss | 56.1 uA | 111.1 uA | 110.6 uA | 108.5 uA | 64.8 uA |
| ff | 54.6 uA | 85.4 uA | 87.1 uA | 81.7 uA | 53.1 uA |

Scaling each point of the first table by the charge per ps at 10 ps over the model's current gives a small-signal gain of 0.40, 0.46 and 0.52 at tt (800, 700 and 600 MHz), 0.24, 0.30 and 0.36 at ss, and 0.39, 0.50 and 0.56 at ff. That is the same 2.4 to 1 spread. Scaling the pump's current by 0.53 would put the middle at 0.19 and the ends at 0.12 (ss, 800 MHz) and 0.29 (ff, 600 MHz), so no single current and capacitor holds 0.16 to 0.22 at every corner.
