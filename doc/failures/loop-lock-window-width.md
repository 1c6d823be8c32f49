# Phase window wider than intended

In the first window the arbiters race each pulse, delayed through two inverters with 0.3 um channels, against the other pulse through two minimum inverters. In the lock_window bench the smallest lead that sets early or late is between 60 and 80 ps at tt, 80 to 100 ps at ss and 50 to 60 ps at ff, against a target of about 35 ps. The first cut, with no matching inverters on the undelayed input, gave the same result at tt. So the extra width comes from the arbiter and the latch set path rather than the delay itself, and those must be sized next.

The window is now timed by a resistor and a MIM capacitor rather than by gate delays, and its W is 26 to 43 ps over the corners in the lock_window bench. The note on the phase window width has the attempts and the fix.
