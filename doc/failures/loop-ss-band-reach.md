# Loop at ss locks at the top of the control range

In the sign-off run of the `loop` bench at ss (1.71 V, 125 C), band 0 is the only band that reaches 800 MHz, and only near the top of the control range. The preset for -30 degrees asked for more than 1.3 V and was held at 1.3 V, which gave a 17 degree preset instead. With 60% input duty the loop settled with a 40 to 41 ps phase error and a first spacing of -9.1 degrees. With 40% input duty the reference buffer lost edges near the end of the run, so the bench printed no figures.

The cause is the band plan of the first-cut line. Its bands are about three to one in frequency and all of them start too slow at ss, so the fast end of the set has no margin there (the line alone reached about 857 MHz in band 0 at 1.22 V). The fix belongs to the band set, which must put 840 MHz inside the control window at ss, and to the bands bench that shows it. The rows stay open until then.
