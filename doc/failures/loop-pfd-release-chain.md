# Release delay chain too slow to switch

The first release delay used three inverters with 1 um channels and 0.42 um widths. In the pfd bench at tt the first of them slewed for about 400 ps and reached only 1 V before the reference fell again, so the release flip-flop was never clocked and the detector stayed in reset. We now use two inverters with 0.35 um channels followed by two minimum inverters that restore the edge. Drel came out at 323 ps (ff), 439 ps (tt) and 614 ps (ss).

The chain was later made of minimum-length inverters to keep a quarter of margin to the bound on the share of the band-start delay at ss (see the note on the release share). The pfd bench now gives 252 ps (ff), 337 ps (tt) and 474 ps (ss).
