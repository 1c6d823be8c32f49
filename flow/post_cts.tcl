# Timing repair once the clock tree is built
# Reading the SDC again makes its clocks ideal, so they are propagated again before the repair.
read_sdc $::env(DLL_CTRL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
