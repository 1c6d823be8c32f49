# Drawn line misses the top band edge at the slow corner

The drawn line must still reach 840 MHz in band 0 with vctrl at the window's high threshold at every corner (`band_high_drawn`). The schematic, with its estimated wire loads, reached 1416 MHz at tt and 1067 MHz at ss, so the drawing could add at most about a quarter to the delay at ss. Every figure below is from `signoff sim signoff/delay_line.toml bands` on the extracted layout.

| Layout | Wiring on y and on the outputs | Band 0 top, tt | Band 0 top, ss |
|---|---|---|---|
| Banks in one row under a channel of met2 tracks (`layout-wiring-load.md`) | 14 fF and 20 to 23 fF, 7 fF of it between p and n outputs | 547 MHz | not run |
| Two mirrored lanes, tap straps of both sides to the top edge side by side | 4.4 fF and 10.7 to 12.3 fF, 3 fF between p and n outputs | 870 MHz | not run |
| The same, each tap strap on its own lane's side, cross-lane wires 3.6 um apart, band lines out from under the plates, plates trimmed to the rule | 4.3 fF and 7.9 to 8.7 fF | 1032 MHz | 787 MHz |

The last layout is the one kept. What is left comes from the nodes themselves and from the band banks. A band capacitor whose switch is open still loads its node through the parasitics of its own bottom plate, tab and switch drain, 0.75 fF for the 2 fF bit up to 1.7 fF for the 16 fF bit, because the capacitor itself is far larger and passes them on almost whole. That is about 4.5 fF a node in band 0, where the schematic carried only the switch junctions, about 1.3 fF. The outputs also carry a met3 wire across to the other lane's cross-coupled pair and a met4 strap to their capacitor column, about 1 fF each.

The row stays open at 787 MHz at ss after these three layouts. A further gain needs the band plan itself to allow for the bank's open-switch load, or banks whose plates sit over the lanes so that the straps and tabs shrink.

## Fix

The load could not shrink much further, so the drive went up instead. The switching pair of every starved inverter (and of the tail load, which copies a stage's input) is 3 um PMOS and 1.5 um NMOS, 1.5 times the first cut, in the schematic and in the drawing alike. The starving devices, band banks and cross-coupled pair are unchanged. Band 0 then reaches 869.7 MHz at ss (`signoff sim signoff/delay_line.toml bands --corner ss`, extracted layout), and the cell still passes DRC and LVS. Two other tries were run at ss on the first drawing and not kept: a line bias with 1.2 and 1.4 times wider control NMOS gave 801.8 and 813.9 MHz, because at the top of the control range the stage current is held by the switches and the node loads, not by the starving bias.
