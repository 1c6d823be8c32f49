# MIM capacitors drawn at the capacitor spacing broke the plate rules

The first band banks placed their capacitors 0.84 um apart, the spacing between two MIM top plates. The kit's KLayout deck found 79 places where two bottom plates were closer than 1.2 um (capm.2b), and Magic's full rules 814 places where a capacitor came within 1.34 um of metal3 that is not its own plate (capm.11). Every band capacitor has its own bottom plate, because each plate is a separate switched node, so both rules apply between all of them.

The capacitors of a node now sit in a column, one row a bit, 1.5 um apart with their plates 0.14 um beyond the capacitor, so adjacent plates are 1.22 um apart and every capacitor keeps 1.36 um from the next plate. The tab that takes each plate to its switch leaves on the side away from the neighbouring column, and the plates of neighbouring columns are at least 2.6 um apart. The only other metal3 near the columns is the via stacks of the lanes, well over 1.34 um away.
