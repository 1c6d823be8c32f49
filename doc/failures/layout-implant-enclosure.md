# Tap implants flush with the line's ends

Every cell draws its rail taps and their n+ or p+ implant from its left edge to its right edge, so that the rows join when the cells abut. At the two ends of the line the tap then ended exactly where its implant did, with no enclosure, against the 0.125 um of rules nsd.5a and psd.5a. Ten places broke the rules, the five tap rows at each end. Neither the kit's KLayout deck nor Magic's rules in the sign-off report this rule, so the sign-off passed the line.

## Fix

The top cell adds each rail's implant again, 0.125 um longer than the line at both ends. `layout/implant_check.py` measures the enclosure of every diffusion and tap shape in the flattened line, and `tests/test_layout_implants.py` runs it on the line as built, so `make test` fails when an implant stops short.
