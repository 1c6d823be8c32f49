# Headroom of the pump's arrays and the charge per ps near lock

At ss the pump gives less charge per ps of lead near the top of the control range than near the bottom. The `model` bench at ss reads `icp_lead_ua` = 96.2 at 0.655 V and 75.7 at 0.989 V, where band 0 locks 800 MHz, and the loop's bandwidth there is 10.8 MHz. The `charge_pump` bench reads -4.6% net charge at 1.2 V at ss, which the notes on the steering put down to the up cascode near triode. We gave the arrays and cascodes the room to stay saturated over the window, and we looked for what sets the charge per ps. Neither brought the charge per ps at 0.99 V within 5% of that at 0.66 V, and the pump is unchanged.

## Headroom as built

An operating point of one pump with both currents on and vctrl held by a source (scratch deck, schematic, ss) shows where the headroom goes. The cascode bias diode (w=1, l=3 at 5 uA) needs 1.52 V, so `pcas` sits at 0.19 V and the up cascode runs at a large overdrive. The on switch drops 0.16 to 0.33 V at 60 uA, most near mid-range where neither half of the transmission gate conducts well.

| vctrl at ss | up array Vsd / Vdsat | up cascode Vsd / Vdsat | dn array Vds / Vdsat | dn cascode Vds / Vdsat |
|---|---|---|---|---|
| 0.55 V | 0.33 / 0.21 | 0.56 / 0.29 | 0.30 / 0.23 | 0.10 / 0.32 |
| 0.655 V | 0.33 / 0.21 | 0.38 / 0.30 | 0.34 / 0.23 | 0.13 / 0.29 |
| 1.0 V | 0.29 / 0.21 | 0.19 / 0.33 | 0.40 / 0.23 | 0.25 / 0.24 |
| 1.2 V | 0.22 / 0.22 | 0.13 / 0.40 | 0.41 / 0.23 | 0.54 / 0.23 |

The up cascode leaves saturation above about 0.75 V and the dn cascode below about 0.95 V, so near the middle of the window neither is saturated at ss.

A variant with room at both ends (up units w=8 l=0.5 at the same 5 uA, up cascode w=4 l=0.15, `pcas` diode w=8 l=1, dn cascode w=2 l=0.15, `ncas` diode w=0.5 l=2.5) keeps the up array and cascode within 10% of saturation up to 1.2 V at ss (0.165/0.124 and 0.186/0.204 V) and the dn pair within 2% of saturation from 0.55 V. Its supply current at tt is about 2 uA lower than the pump's (operating point, both currents on, 0.6 to 1.2 V).

## What sets the charge per ps

For these figures one detector behind two output buffers drives one pump, its lock window, window comparator and line bias, with vctrl held by a source. The net charge over the third cycle is taken with equal inputs and with feedback 20 ps late and 20 ps early, and half the difference of the last two over 20 ps is the charge per ps. It reads about 12% above the `model` bench but keeps its ratio between the two points (schematic, ss).

| Pump | 0.655 V | 0.989 V | ratio |
|---|---|---|---|
| as built | 108.8 uA | 84.7 uA | 0.78 |
| as built, `model` bench | 96.2 uA | 75.7 uA | 0.79 |
| headroom variant | 103.1 uA | 79.6 uA | 0.77 |
| headroom variant, `model` bench | 93.8 uA | 75.4 uA | 0.80 |
| as built, driven from sources (40 ps edges, up 20 ps longer or dn 20 ps longer) | 51.0 uA | 53.3 uA | 1.05 |

So the headroom does not set the slope. The pump itself gives a flat charge per ps (51 to 53 uA a ps, against a DC current of 55 to 57 uA) when its four inputs are clean complements. With the detector driving the headroom variant at 0.655 V, a 20 ps lead widens the detector's up pulse by 15.1 ps and narrows its dn pulse by 8.6 ps, and inside the pump it widens `up_on`, the NMOS gates of the up switches (driven from `up_n`), by 24.2 ps but `up_on_n`, the PMOS gates (driven from `up`), by only 15.1 ps. At the bottom of the range the NMOS halves carry the current and at the top the PMOS halves, so the charge per ps follows whichever detector output drives the conducting half. The up node also has not settled at the end of the minimum pulse at 0.655 V (the on current is still rising when the switch starts to turn off, at about 90 uA), and does settle at 0.989 V, which adds to the difference.

## Attempts

Each row is the held deck above at ss on the headroom variant unless noted (scratch decks, schematic).

| Attempt | 0.655 V | 0.989 V | ratio |
|---|---|---|---|
| 1. headroom variant | 103.1 uA | 79.6 uA | 0.77 |
| 2. steering switches twice as wide | 120.1 uA | 80.8 uA | 0.67 |
| 3a. both gates of each steering pair from `up` and `dn` (a local inverter feeds the nor) | 85.6 uA | 70.0 uA | 0.82 |
| 3b. both gates of each steering pair from `up_n` and `dn_n` | 206 uA | 236 uA | 1.14 |
| 3c. two inverters on each of the four inputs | 88.1 uA | 74.1 uA | 0.84 |
| diagnostic: ideal follower for the dummy node | 112.2 uA | 87.3 uA | 0.78 |

Wider switches settle the nodes faster but raise the bottom more than the top. Driving both halves from one output makes each half see the same pulse, but the threshold at which each half conducts still sits at a different level of a gate pulse that barely reaches the rail within the minimum pulse, and the `up_n` path doubles the charge per ps. Sharper inputs help a little. The ideal dummy follower leaves the ratio where it was, so the dummy buffer is not the cause.

## Headroom and the net charge

The headroom variant does move the `pump_net_charge_*` rows (`charge_pump` bench, schematic):

| Pump | Corner | 0.6 V | 0.9 V | 1.2 V | preset | preset spread | pump power |
|---|---|---|---|---|---|---|---|
| as built | tt | -3.07% | -0.94% | -3.68% | 1.097 V | 4.61 mV | 0.354 mW |
| | ss | +3.98% | +1.54% | -4.62% | 1.064 V | 9.13 mV | 0.338 mW |
| | ff | +0.50% | -0.82% | -3.79% | 1.140 V | 1.23 mV | 0.370 mW |
| headroom variant | tt | -7.66% | +1.52% | -0.32% | 1.098 V | 4.18 mV | 0.350 mW |
| | ss | -0.15% | -0.54% | +0.11% | 1.064 V | 7.79 mV | 0.336 mW |
| | ff | -0.65% | +2.15% | -2.05% | 1.140 V | 1.19 mV | 0.367 mW |

It meets every level at ss and the top at tt, but it pushes the middle at ff out of the row and the bottom at tt to twice its present error, where tt locks 600 MHz. We tried about twenty other mixes of cascode length (0.15 to 0.5 um), width and bias on the held deck with equal inputs at all three corners, with the up array at w=8 l=0.5 in each and the bias diodes set so that each array sits 20 to 40 mV above saturation at its end of the window at ss. The deck reads about 0.8 points below the bench. A dn cascode shorter than 0.5 um is what brings ss down at 0.6 and 0.9 V, by 3 to 7 points, and it also raises ff by 1 to 1.5 points. Every mix that held tt at 0.6 V within about a point of its present error and brought ss at 0.6 V under +4% read +1.75 to +4.1% at ff and 0.9 V on the deck. The mixes that kept ff at 0.9 V under +1.3% either put tt at 0.6 V at -6.4 to -8.3% (an up cascode of 0.15 um) or left ss at 0.6 V at +4.8 to +7.0% (a dn cascode of 0.5 um).

| Up cascode, dn cascode (um) | tt 0.6 / 0.9 / 1.2 V | ss | ff |
|---|---|---|---|
| as built | -3.9 / -1.6 / -5.0% | +3.1 / +0.7 / -5.8% | -0.4 / -1.4 / -4.5% |
| 4/0.15, 2/0.25 | -8.0 / 0.0 / -0.9% | +0.6 / -0.7 / -0.9% | -1.8 / +0.2 / -3.1% |
| 4/0.2, 2/0.25 | -4.8 / +0.8 / -0.2% | +1.9 / 0.0 / -0.9% | +1.6 / +1.8 / -2.0% |
| 4/0.25, 2/0.25 | -4.0 / +1.0 / 0.0% | +2.3 / +0.2 / -1.5% | +2.3 / +2.1 / -1.8% |
| 4/0.35, 2/0.35 | -4.0 / +0.7 / -0.3% | +3.7 / +0.7 / -2.9% | +1.8 / +1.8 / -2.0% |
| 4/0.25, as built | -2.2 / +0.9 / -0.5% | +7.0 / +6.5 / -2.5% | +1.5 / +0.6 / -2.5% |

## Loop figures

The headroom variant lowers the charge per ps a little at both ends, so the loop gains a little less everywhere (`signoff sim signoff/quad_dll.toml model` at ss and tt, schematic). Its pump noise at ss is 0.33 ps of the 1.70 ps of added jitter at 600 MHz (0.30 of 1.69 ps as built).

| Pump | Corner | `icp_lead_ua` at the two pump points | a at 600, 700, 800 MHz | bandwidth at 600, 700, 800 MHz | overshoot at 600 MHz |
|---|---|---|---|---|---|
| as built | tt | 107.3 (0.647 V), 99.4 (0.812 V) | 0.243, 0.187, 0.178 | 40.1, 34.0, 37.0 MHz | 4.5% |
| | ss | 96.2 (0.655 V), 75.7 (0.989 V) | 0.168, 0.127, 0.069 | 25.7, 20.5, 10.8 MHz | 0.9% |
| headroom variant | tt | 99.9 (0.647 V), 97.6 (0.812 V) | 0.227, 0.178, 0.174 | 36.1, 31.8, 36.2 MHz | 3.7% |
| | ss | 93.8 (0.655 V), 75.4 (0.989 V) | 0.165, 0.124, 0.069 | 25.0, 19.9, 10.7 MHz | 0.7% |

The held drift of the `pump_hold` bench at ff stays at 0.05 ps (0.08 ps at 125 C) with the headroom variant.

## Where it stands

The pump keeps its sizes. The top of the range can be saturated at ss, and that fixes the net charge at 1.2 V at tt and ss, but no mix of sizes and bias we found keeps the middle at ff and the bottom at tt where they are. The slope of the charge per ps comes from the detector's two outputs reaching the two halves of each transmission gate with different lead gains, so the next step is on the detector's side (outputs whose true and complement move alike with the lead) or a pump whose switches respond to one edge at every vctrl.
