# First floorplan loaded every stage node with 14 to 27 fF of wiring

The first layout of the line placed the four band banks of a stage side by side in one row, under a channel of horizontal met2 tracks that carried every node of the stage. A stage came out 48.6 um wide, so the y nodes ran about 20 um of track and the outputs about 25 um, and each output ran beside its complement in the next track. Magic's extraction gave 14 fF on y and 20 to 23 fF on the outputs, of which 7 fF was coupling between p and n outputs that switch in opposite directions and so counts about twice. The `bands` bench on that extraction (`signoff sim signoff/delay_line.toml bands --corner tt`) found band 0 at 1.83 ns over four stages at the high threshold, 547 MHz against 1416 MHz on the schematic, and the bench stopped because band 0 never came within its clock tolerance.

The line was redrawn around short nodes. Each stage is two lanes mirrored about a shared ground rail, the p side above and the n side below. Each inverter is a P and N pair on one gate with the drains joined in li1 across the gap between the rows, and the node runs a few microns of met1 in that gap to the next gate. The band capacitors of a node sit in a column above or below its lane, one row a bit, with each switch under its plate's tab, and a met4 strap joins the top plates to the node. The complementary wires cross between the lanes a micron apart only where the cross-coupled pair needs them. The same extraction now gives 4.3 fF on y and 7.9 to 8.7 fF on the outputs, with their short tap straps (`layout-band-high.md`).
