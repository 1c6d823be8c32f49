# MIM capacitors drawn at the capacitor spacing broke the plate rules

The first band banks placed their capacitors 0.84 um apart, the spacing between two MIM top plates. The kit's KLayout deck found 79 places where two bottom plates were closer than 1.2 um (capm.2b), and Magic's full rules 814 places where a capacitor came within 1.34 um of metal3 that is not its own plate (capm.11). Every band capacitor has its own bottom plate, because each plate is a separate switched node, so both rules apply between all of them.

The capacitors are now placed 1.6 um apart in a column, so adjacent plates are 1.2 um apart, and the tab that takes each plate to its switch leaves the capacitor on the side away from its neighbours. Nothing else on metal3 passes within 1.34 um of a capacitor. The tap straps, which cross the capacitor rows, are drawn on metal4 between the columns.
