# Steering by pairs of one device type

The pump as built steers each current with transmission gates from a node that sits near vctrl, so its net charge at the minimum pulse depends on which half of each gate conducts at that vctrl. We tried to replace the transmission gates by pairs of one device type, a PMOS pair for up and an NMOS pair for dn, so that the switching no longer depends on vctrl. None of the variants below is in the design, and the pump is unchanged.

## How the variants were measured

Each variant ran in a scratch deck of one detector behind two output buffers, its lock window, and one pump with vctrl held by a source, ref and fb from the same edge. The net charge over two cycles after 3.2 ns is divided by the dn current of a second pump onto the same held vctrl times the mean of the two pulse widths, as the `charge_pump` bench does. On the present pump this deck gives -3.12%, -1.30% and -4.85% at 0.6, 0.9 and 1.2 V at tt, against -3.20%, -1.13% and -4.77% from the bench. A second scratch deck drives up, up_n, dn and dn_n from sources with 40 ps edges and a 150 ps pulse, and integrates up alone or dn alone, against 8.4 fC for 56 uA over 150 ps. Every figure here is from the schematic.

## Variants

| Variant | Corner | 0.6 V | 0.9 V | 1.2 V |
|---|---|---|---|---|
| present pump | tt | -3.12% | -1.30% | -4.85% |
| pairs held at a reduced on-level (rails of about 0.7 and 1.1 V from diodes), the nand and nor pulling to the rails, in a larger deck of six such pumps on one bias | tt | +11.3% | +7.45% | +2.70% |
| the same with low-threshold pairs and drivers | tt | +46.6% | +42.6% | +36.7% |
| full-swing low-threshold pairs at the array drains, a cascode from each pair output to vctrl or the dummy node | tt | +31.3% | +31.4% | +34.0% |
| the same with a 5 uA keep-alive current in each cascode | tt | +32.9% | +35.0% | +38.8% |
| low-threshold cascodes in the present pump | tt | -8.80% | -2.62% | -3.48% |
| low-threshold pairs, each gate driven by an inverter behind the nand or nor, on-levels from ideal sources (0.8 and 1.1 V), weak off-pulls | tt | -1.03% | +0.23% | +0.84% |
| | ss | -1.34% | +0.46% | +1.80% |
| | ff | -5.87% | -5.78% | -7.25% |
| the same with the on-levels from diodes and 0.2 pF each | tt | -10.5% | -12.8% | -19.3% |
| the same with 1.8 pF each and twice the bias | tt | -2.39% | -2.60% | -4.35% |

Pairs held at a reduced on-level need drivers that pull to a rail, and with the kit's PMOS threshold near 0.9 V a rail of 1.1 V gives a PMOS pull-up almost no drive. Within the minimum pulse the up pair's gate fell only from 1.8 to 1.37 V and the dn pair's gate rose to 0.08 V, and with low-threshold drivers to 0.49 V, so neither pair switched and the figures of those two rows say little.

Putting the switches at the array drains made the error nearly the same at every vctrl, as hoped, but about 31% too positive. With the source-driven deck the up side gave 11.4 fC and the dn side -8.8 fC. After each pulse the cascode on the vctrl side keeps discharging its source node into vctrl for the rest of the cycle, from 1.44 to 1.20 V, while the dummy side's node rests only for the pulse. At the next turn-on the on side draws the difference from the array drain node, about 40 fF by our estimate, so the vctrl side gains charge that the dummy side loses. A keep-alive current of 5 uA is too small to hold the node within a pulse. Switching the cascode gates as well, with one cascode unit and ideal on-levels, gave only 4.8 fC for up, with the array near triode.

The best variant is the last kind, pairs at a reduced on-level behind an inverter each, where the off-pull of every inverter is weak so the turning-on device conducts before the other lets go. With ideal on-levels it holds tt and ss within 2% and is about 6% short at ff. With real rails it fails, because each turn dumps the gate's charge (about 17 fC for the up pair by our estimate) into the rail, which steps by 50 to 70 mV on 0.2 pF. The array drain node follows the on-level, so the vctrl side pays for that step at the turn-on and the dummy side is repaid later. The rails also move for several cycles after the start, which the `charge_pump` bench measures through, since it starts counting at 3.2 ns.

## The dummy node

An ideal follower in place of the present pump's dummy buffer (dummy node equal to vctrl) moves the 1.2 V figure to -1.99% at tt, -2.69% at ss and -2.25% at ff, and the 0.6 V figure to -4.38%, +2.84% and -0.34% (scratch deck, schematic). A faster dummy follower alone therefore takes about 2.5% off the error at the top of the range but leaves both ends outside 2% at some corner.

## Next step

Steering pairs need an on-level that moves by less than about 5 mV at a turn, and a drive that holds up against dn at ff. Pulling the off-levels to two more ideal sources (1.35 and 0.4 V), which halves the swing and the dumped charge, moved the best variant to +13.1%, +18.6% and +28.5% at tt without resizing its drivers, so that is not a drop-in fix either. The present pump's rows stay as they are: -3.20% at tt and +3.78% at ss at 0.6 V, and -4.64 to -4.97% at 1.2 V over the corners (`charge_pump` bench, schematic).
