# Monitor ring outside its planned frequency range

The monitor's ring, planned at about 290 to 390 MHz, runs at 261 to 267 MHz at `ss_cold` and at 411 to 442 MHz at `ff_hot_low` and `ff_slow_rc` (`make crossings`, monitor_ring bench, schematic). The delay step delta_d between the trim states is 43.2 ps at `ss_cold` and 13.5 ps at `ff_hot_low`, against about 20 ps planned. The divider behind the ring divides by exactly four at every crossing. The bench runs the ring at a fixed vctrl of 1.0 V and band 0, not at the band and vctrl of lock at each crossing, so these figures bound the ring's range rather than give it in use. The monitor was not changed here.
