* dll_ctrl sequencer and lock detect in d_cosim

* Run with ngspice -b benches/cosim_smoke.sp after make rtl

.param vdd=1.8
.param tlogic=5n
.param band_start=5 direct=1
.option method=trap

* logic clock and reset
vclk clk_source 0 PULSE(0 {vdd} 2.5n 50p 50p {tlogic/2-50p} {tlogic})
rclk clk_source clk_logic 50
cclk clk_logic 0 10f
* Reset starts high and is pulled low, because Icarus takes no reset that is already low at
* its start, and the register block sees no pclk edge to reset it otherwise.
vreset rst_n 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 10n 0 10.05n {vdd})

* phase flag events
* Settling flags right after each release, a stall in lock, then early on every cycle
vearly_event early_event 0 PWL(0 0 29n 0 29.05n {vdd} 29.25n {vdd} 29.3n 0
+ 33n 0 33.05n {vdd} 33.25n {vdd} 33.3n 0)
vlate_event late_event 0 PWL(0 0 36n 0 36.05n {vdd} 36.25n {vdd} 36.3n 0
+ 155n 0 155.05n {vdd} 155.25n {vdd} 155.3n 0)
vstall_event stall_event 0 PWL(0 0 121n 0 121.05n {vdd} 121.25n {vdd} 121.3n 0)
vearly_train early_train 0 PULSE(0 {vdd} 231n 50p 50p 150p {tlogic} 100)

* vctrl window flags
vlow low 0 0
vhigh high 0 PWL(0 0 900n 0 900.05n {vdd} 1020n {vdd} 1020.05n 0)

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

* controller, direct start at band 5, idle monitor
vq9 q9 0 0
vq8 q8 0 0
vq7 q7 0 0
vq6 q6 0 0
vq5 q5 0 0
vq4 q4 0 0
vq3 q3 0 0
vq2 q2 0 0
vq1 q1 0 0
vq0 q0 0 0
vring ring_div 0 0
.include dll_ctrl_cosim.sp

* output loads
cb3 band3 0 10f
cb2 band2 0 10f
cb1 band1 0 10f
cb0 band0 0 10f
crelease release 0 10f
cdcc dcc_hold 0 10f
cpump_hold pump_hold 0 10f
cpreset pump_preset 0 10f
cclear window_clear 0 10f
clocked locked 0 10f
clost lock_lost 0 10f

.model adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p
.model dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p
.model sticky d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p
.model or2 d_or rise_delay=20p fall_delay=20p
.model pullup d_pullup
.model pulldown d_pulldown

.control
set num_threads=1
tran 25p 1100n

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
meas tran b3_lock find v(band3) at=100n
meas tran b2_lock find v(band2) at=100n
meas tran b1_lock find v(band1) at=100n
meas tran b0_lock find v(band0) at=100n
meas tran pump_hold_max max v(pump_hold) from=1n to=1100n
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
