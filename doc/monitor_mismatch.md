# Jitter monitor under mismatch

On a real die the replica and the locked main line differ by the mismatch of their eight stages, about 12 ps rms at 800 MHz, and the edge stages of the two comparator paths add a little more. The monitor removes that offset with its centring code before each measurement. The logic searches the code with 100-comparison windows until n1 + n2 lies within 100 ± 15, starting at code 16 and halving its step from 8, so the search ends on an odd code between 1 and 31. One code moves the delayed edge by 4.8 ps at tt, and the search's reach from code 1 to code 31 is -66.6 to +77.3 ps at tt, -116.0 to +121.1 ps at ss and -38.9 to +45.1 ps at ff (`replica` bench, schematic), so it covers a 3-sigma offset of 36 ps at every corner, at ff only just.

`make monitor-mismatch` runs the `monitor` bench at tt with 10 ps of injected period jitter under ten mismatch seeds, two runs at a time. Each run switches on the PDK's mismatch with its own seed, so the main line that sets `vctrl`, the replica, the edge stages and the comparator all carry their own mismatch, and the ring deck carries the same devices as the comparison deck. The bench then searches the centring code as the logic does, makes the 2,000 comparisons and reads sigma through the host driver. A run that fails (a count of 0 or 1,000, a centring search that ends outside its window, a ring count that does not fall with the trim) is kept in the table with its message, because those are the dies that the monitor cannot screen.

Each run costs about 18 CPU-minutes at tt, so the target is not part of the sign-off run.

## Readings

Not run yet on this version.
