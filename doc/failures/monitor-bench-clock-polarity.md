# Monitor bench judging the mean of two periods

The first `monitor` bench drove `ck_in` from the jittered source through three inverters, as many as the corrector's last stages. `ck_in` was then the complement of the source, so its rising edges were the source's falling edges, each halfway between two jittered rising edges. Every period seen by the monitor was the mean of two injected periods, and the reading came out near 1/sqrt(2) of the sigma drawn. In the tt run at 10 ps the counts were n1 = 147 and n2 = 938, and a fit of the decisions against the injected periods gave equal weights to period n and period n - 1.

A scratch run with one period 20 ps short showed the shift arriving at `ck_in` in two halves, -10 ps and then -20 ps. The bench now drives `ck_in` through two inverters, and the script checks that every source edge is followed by a `ck_in` edge within 200 ps, so an inverting driver fails the run. The same scratch run showed the replica output moving by -11.0 ps on the edge after a short half period, 1 ps more than its input, so the line's own memory of the last half period is about a tenth.
