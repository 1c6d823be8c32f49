# Timing constraints of the control logic

# Clocks
# clk_logic is ck_in divided by four at the top of the 840 MHz range, and ring_div the 390 MHz
# calibration ring divided by four.
create_clock -name clk_logic -period 4.76 [get_ports clk_logic]
create_clock -name pclk -period 10.0 [get_ports pclk]
create_clock -name ring_div -period 10.25 [get_ports ring_div]

# The three clocks have unrelated sources. Every crossing between them is a two-flop synchroniser,
# a toggle, or a register that is static while the other side reads it.
set_clock_groups -asynchronous -group clk_logic -group pclk -group ring_div

set_clock_uncertainty 0.1 [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# APB port
set apb_inputs [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock pclk -max 2.0 $apb_inputs
set_input_delay -clock pclk -min 0.5 $apb_inputs
set_output_delay -clock pclk -max 2.0 $apb_outputs
set_output_delay -clock pclk -min 0.0 $apb_outputs

# Controls to the analog blocks
set analog_outputs [get_ports {band[*] pfd_release dcc_hold pump_hold pump_preset window_clear
                               locked lock_lost mon_meas mon_ring mon_trim centre[*] mon_clear
                               cal_fail mon_pass}]
set_output_delay -clock clk_logic -max 1.0 $analog_outputs
set_output_delay -clock clk_logic -min 0.0 $analog_outputs
set_output_delay -clock pclk -max 1.0 [get_ports clock_dead]
set_output_delay -clock pclk -min 0.0 [get_ports clock_dead]

# The detector and window flags are asynchronous and enter through two-flop synchronisers, and rst_n
# is asynchronous. The band straps are static, and the event count q is read only after its window
# has closed.
set_false_path -from [get_ports {early late stall low high rst_n start_band[*] start_direct q[*]}]
