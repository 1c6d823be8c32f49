# Band bench found no settled clock in band 0 at ff on the drawn line

The `bands` bench clocks the line at its own delay at each operating point and repeats a point until the clock is within 15% of the delay it measures. On the drawn line with the wider switching pairs, band 0 at ff never settled. With the clock at 1.04, 1.22 and 1.34 ns the line gave 672, 840 and 953 ps at the window's high edge and the two middle points, but clocked at those delays it passed no edge to p4 at all, so the three tries ran out (`signoff run signoff/delay_line.toml`, ff, sessions 0 to 2 of the `bands` run). Near 1.5 GHz the input pulses are about 335 ps wide and the starved nodes at the top of the control range no longer swing through them.

The bench now holds its clock at 1.2 GHz at most. A point whose delay is shorter than that is measured on the 1.2 GHz clock and counts as settled, so its frequency is the line's delay, above any that the loop is asked to lock to. Band 0 at ff then gives 1490 MHz at the window's high edge, band 15 334 MHz at the low edge, and 91% overlap (`signoff sim signoff/delay_line.toml bands --corner ff`, extracted layout). The start periods of each process were updated to the drawn line's delays as well.
