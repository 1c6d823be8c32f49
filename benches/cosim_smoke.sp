* dll_ctrl sequencer and lock detect in d_cosim

* The deck runs from the project root after
* iverilog -g2012 -o build/rtl/dll_ctrl.vvp rtl/dll_ctrl.sv

.param vdd=1.8
.param tlogic=5n
.option method=trap

* logic clock and reset
vclk clk_source 0 PULSE(0 {vdd} 2.5n 50p 50p {tlogic/2-50p} {tlogic})
rclk clk_source clk_logic 50
cclk clk_logic 0 10f
vreset rst_n 0 PWL(0 0 10n 0 10.05n {vdd})

* direct start at band 5
vdirect start_direct 0 {vdd}
vsb3 start_b3 0 0
vsb2 start_b2 0 {vdd}
vsb1 start_b1 0 0
vsb0 start_b0 0 {vdd}

* phase flag events
* Settling flags right after each release, a stall in lock, then early on every cycle
vearly_event early_event 0 PWL(0 0 29n 0 29.05n {vdd} 29.25n {vdd} 29.3n 0
+ 33n 0 33.05n {vdd} 33.25n {vdd} 33.3n 0)
vlate_event late_event 0 PWL(0 0 36n 0 36.05n {vdd} 36.25n {vdd} 36.3n 0
+ 155n 0 155.05n {vdd} 155.25n {vdd} 155.3n 0)
vstall_event stall_event 0 PWL(0 0 121n 0 121.05n {vdd} 121.25n {vdd} 121.3n 0)
vearly_train early_train 0 PULSE(0 {vdd} 231n 50p 50p 150p {tlogic} 14)

* vctrl window flags
vlow low 0 0
vhigh high 0 PWL(0 0 380n 0 380.05n {vdd} 420n {vdd} 420.05n 0)

* sticky flags
* Each flag is set by an event and cleared by window_clear, as the window block does.
aevents [early_event early_train late_event stall_event window_clear]
+ [early_set early_repeat late_set stall_set clear_seen] adc
aearly_or [early_set early_repeat] early_any or2
aearly_ff one early_any zero clear_seen early_q early_qn sticky
alate_ff one late_set zero clear_seen late_q late_qn sticky
astall_ff one stall_set zero clear_seen stall_q stall_qn sticky
aflags [early_q late_q stall_q] [early late stall] dac
apullup one pullup
apulldown zero pulldown

* controller
ainputs [clk_logic rst_n early late stall low high start_b3 start_b2 start_b1 start_b0 start_direct]
+ [clk_d rst_d early_d late_d stall_d low_d high_d start_b3_d start_b2_d start_b1_d start_b0_d
+ start_direct_d] adc
actl [clk_d rst_d early_d late_d stall_d low_d high_d start_b3_d start_b2_d start_b1_d start_b0_d
+ start_direct_d]
+ [b3_d b2_d b1_d b0_d release_d dcc_hold_d pump_hold_d pump_preset_d window_clear_d locked_d
+ lock_lost_d] ctl
aoutputs [b3_d b2_d b1_d b0_d release_d dcc_hold_d pump_hold_d pump_preset_d window_clear_d
+ locked_d lock_lost_d]
+ [b3 b2 b1 b0 release dcc_hold pump_hold pump_preset window_clear locked lock_lost] dac

* output loads
cb3 b3 0 10f
cb2 b2 0 10f
cb1 b1 0 10f
cb0 b0 0 10f
crelease release 0 10f
cdcc dcc_hold 0 10f
cpump_hold pump_hold 0 10f
cpreset pump_preset 0 10f
cclear window_clear 0 10f
clocked locked 0 10f
clost lock_lost 0 10f

.model ctl d_cosim simulation="ivlng" sim_args=["build/rtl/dll_ctrl.vvp"] delay=20e-12
.model adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p
.model dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p
.model sticky d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p
.model or2 d_or rise_delay=20p fall_delay=20p
.model pullup d_pullup
.model pulldown d_pulldown

.control
set num_threads=1
tran 25p 480n

* sequence
meas tran release_first when v(release)=0.9 rise=1
meas tran locked_first when v(locked)=0.9 rise=1
meas tran stall_drop when v(locked)=0.9 fall=1
meas tran preset_start when v(pump_preset)=0.9 rise=1
meas tran release_second when v(release)=0.9 rise=2
meas tran locked_second when v(locked)=0.9 rise=2
meas tran phase_drop when v(locked)=0.9 fall=2
meas tran locked_third when v(locked)=0.9 rise=3
meas tran window_drop when v(locked)=0.9 fall=3
meas tran lost_rise when v(lock_lost)=0.9 rise=1

* static outputs
meas tran b3_lock find v(b3) at=100n
meas tran b2_lock find v(b2) at=100n
meas tran b1_lock find v(b1) at=100n
meas tran b0_lock find v(b0) at=100n
meas tran pump_hold_max max v(pump_hold) from=1n to=480n
meas tran dcc_hold_locked find v(dcc_hold) at=100n
meas tran dcc_hold_preset find v(dcc_hold) at=140n

let band_code = (b3_lock gt 0.9)*8 + (b2_lock gt 0.9)*4 + (b1_lock gt 0.9)*2 + (b0_lock gt 0.9)
let release_ns = release_first*1e9
let lock_ns = locked_first*1e9
let lock_cycles = (locked_first - release_first)/5n
let stall_ns = stall_drop*1e9
let relock_cycles = (locked_second - release_second)/5n
let phase_drop_ns = phase_drop*1e9
let window_drop_ns = window_drop*1e9
echo "band_code = $&band_code"
echo "release_ns = $&release_ns"
echo "lock_ns = $&lock_ns"
echo "lock_logic_cycles = $&lock_cycles"
echo "stall_drop_ns = $&stall_ns"
echo "relock_logic_cycles = $&relock_cycles"
echo "phase_drop_ns = $&phase_drop_ns"
echo "window_drop_ns = $&window_drop_ns"
.endc

.end
