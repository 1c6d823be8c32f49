# Delay line loses its edges at low control voltage and cold or high capacitance

The line_delay bench, four stages with their tap loads at one band and one control voltage, passes no edge at band 15 and 0.65 V at `ss_cold` and `ff_slow_rc`, and none after p1 at band 8 and 0.9 V at `ss_cold` (`make crossings`, and `signoff sim benches/crossings.toml line_delay --corner ... --at band=15 --at vctrl=0.65 --at freq_mhz=570`, schematic). At band 0 and 1.15 V it gives 573 to 945 ps over the crossings, so the short end of the band set reaches 840 MHz there.

The likely cause is a starving current close to zero at 0.65 V on cold devices, with the high capacitance of the slowest band, so that a stage cannot swing within a half period and the line swallows the pulse. The stage currents were not probed. The window's low threshold lies at 0.52 to 0.64 V over the crossings, so a loop that settles near the bottom of the window at these crossings may lose its feedback edges. The `bands` bench, which decides coverage between the thresholds, holds its rows at `ff_hot_low`, `ss_fast_rc` and `ff_slow_rc`, and misses them at `ss_cold`, where the window's high threshold narrows the range (`crossing-vctrl-window-temperature.md`). The line was not changed here.
