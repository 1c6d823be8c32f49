Charge pump bench, driven by the phase-frequency detector

.param vctrl0=0.9 offset=50p period=1.25n
.param tfirst=1n
.param ta={tfirst+8*period-300p}
.param tb={ta+8*period}

.option method=trap

* supplies
vdd vdd 0 {vdd}
vdd_pump vdd_pump 0 {vdd}

* bias, 10 uA unit
iref vdd nbias 10u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clocks through the output buffers
* The up set sees fb late by offset, the dn set sees ref late by offset, and
* the both set sees them together as in lock.
vearly early_src 0 pulse(0 {vdd} {tfirst} 50p 50p {period/2-50p} {period})
vlate late_src 0 pulse(0 {vdd} {tfirst+offset} 50p 50p {period/2-50p} {period})
rref_u early_src ref_u_in 50
rfb_u late_src fb_u_in 50
rref_d late_src ref_d_in 50
rfb_d early_src fb_d_in 50
rref_b early_src ref_b_in 50
rfb_b early_src fb_b_in 50
xbref_u ref_u_in ref_u vdd 0 out_buffer
xbfb_u fb_u_in fb_u vdd 0 out_buffer
xbref_d ref_d_in ref_d vdd 0 out_buffer
xbfb_d fb_d_in fb_d vdd 0 out_buffer
xbref_b ref_b_in ref_b vdd 0 out_buffer
xbfb_b fb_b_in fb_b vdd 0 out_buffer

* detectors, released before the first reference edge
vrelease release_src 0 pwl(0 0 300p 0 350p {vdd})
rrelease release_src release 50
xpfd_u ref_u fb_u release up_u up_n_u dn_u dn_n_u vdd 0 pfd
xpfd_d ref_d fb_d release up_d up_n_d dn_d dn_n_d vdd 0 pfd
xpfd_b ref_b fb_b release up_b up_n_b dn_b dn_n_b vdd 0 pfd

* idle levels for pump inputs that no detector drives
vlow low_src 0 0
vhigh high_src 0 {vdd}
rlow1 low_src off_1 50
rhigh1 high_src off_n_1 50
rlow2 low_src off_2 50
rhigh2 high_src off_n_2 50
rhold high_src held 50
vzero zero 0 0

* pumps
* Each detector output drives exactly one pump input. The unused half of a
* one-sided detector goes to a held pump, which keeps its load real and
* shows whether hold freezes vctrl.
xup up_u up_n_u off_1 off_n_1 zero zero nbias vctrl_up vdd 0 charge_pump
xup_held off_2 off_n_2 dn_u dn_n_u held zero nbias vctrl_up_held vdd 0 charge_pump
xdn off_1 off_n_1 dn_d dn_n_d zero zero nbias vctrl_dn vdd 0 charge_pump
xdn_held up_d up_n_d off_2 off_n_2 held zero nbias vctrl_dn_held vdd 0 charge_pump
xboth up_b up_n_b dn_b dn_n_b zero zero nbias vctrl_both vdd_pump 0 charge_pump

* loop capacitance, held pump with 10 uA for 5 ns
xcap off_1 off_n_1 off_1 off_n_1 held zero nbias vctrl_cap vdd 0 charge_pump
iprobe 0 vctrl_cap pulse(0 10u 2n 10p 10p 5n 1)

* next stages
xlock_u up_u dn_u zero early_u late_u stall_u vdd 0 lock_window
xlock_d up_d dn_d zero early_d late_d stall_d vdd 0 lock_window
xlock_b up_b dn_b zero early_b late_b stall_b vdd 0 lock_window
xwindow_up vctrl_up nbias low_up high_up vdd 0 vctrl_window
xwindow_dn vctrl_dn nbias low_dn high_dn vdd 0 vctrl_window
xwindow_both vctrl_both nbias low_both high_both vdd 0 vctrl_window
xwindow_cap vctrl_cap nbias low_cap high_cap vdd 0 vctrl_window

.ic v(vctrl_up)={vctrl0} v(vctrl_up_held)={vctrl0} v(vctrl_dn)={vctrl0} v(vctrl_dn_held)={vctrl0}
+ v(vctrl_both)={vctrl0} v(vctrl_cap)={vctrl0}
+ v(xup.dummy)={vctrl0} v(xup_held.dummy)={vctrl0} v(xdn.dummy)={vctrl0} v(xdn_held.dummy)={vctrl0}
+ v(xboth.dummy)={vctrl0} v(xcap.dummy)={vctrl0}
.tran 6.25p {tb+200p}
.csparam ta={ta}
.csparam tb={tb}
.csparam half={vdd/2}

.control
set num_threads=1
run

* loop capacitance
meas tran cap_before find v(vctrl_cap) at=1.9n
meas tran cap_after find v(vctrl_cap) at=7.5n
let cap = 10e-6*5e-9/(cap_after-cap_before)

* pulse widths at the pump inputs
meas tran width_up trig v(up_u) val=$&half rise=1 td=$&ta targ v(up_u) val=$&half fall=1 td=$&ta
meas tran width_dn trig v(dn_d) val=$&half rise=1 td=$&ta targ v(dn_d) val=$&half fall=1 td=$&ta
meas tran width_up_both trig v(up_b) val=$&half rise=1 td=$&ta targ v(up_b) val=$&half fall=1 td=$&ta
meas tran width_dn_both trig v(dn_b) val=$&half rise=1 td=$&ta targ v(dn_b) val=$&half fall=1 td=$&ta

* vctrl over eight cycles, sampled 300 ps ahead of a reference edge
meas tran up_start find v(vctrl_up) at=$&ta
meas tran up_end find v(vctrl_up) at=$&tb
meas tran dn_start find v(vctrl_dn) at=$&ta
meas tran dn_end find v(vctrl_dn) at=$&tb
meas tran both_start find v(vctrl_both) at=$&ta
meas tran both_end find v(vctrl_both) at=$&tb
meas tran up_held_start find v(vctrl_up_held) at=$&ta
meas tran up_held_end find v(vctrl_up_held) at=$&tb
meas tran dn_held_start find v(vctrl_dn_held) at=$&ta
meas tran dn_held_end find v(vctrl_dn_held) at=$&tb
meas tran pump_current avg i(vdd_pump) from=$&ta to=$&tb

let loop_cap_pf = cap*1e12
let up_width_ps = width_up*1e12
let dn_width_ps = width_dn*1e12
let both_up_width_ps = width_up_both*1e12
let both_dn_width_ps = width_dn_both*1e12
let icp_up_ua = cap*(up_end-up_start)/8/width_up*1e6
let icp_dn_ua = cap*(dn_start-dn_end)/8/width_dn*1e6
let mismatch_pct = 200*(icp_up_ua-icp_dn_ua)/(icp_up_ua+icp_dn_ua)
let both_mv_per_cycle = (both_end-both_start)/8*1e3
let hold_mv_per_cycle = max(abs(up_held_end-up_held_start), abs(dn_held_end-dn_held_start))/8*1e3
let pump_power_mw = -pump_current*2*half*1e3
echo "loop_cap_pf = $&loop_cap_pf"
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "both_up_width_ps = $&both_up_width_ps"
echo "both_dn_width_ps = $&both_dn_width_ps"
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "both_mv_per_cycle = $&both_mv_per_cycle"
echo "hold_mv_per_cycle = $&hold_mv_per_cycle"
echo "pump_power_mw = $&pump_power_mw"
.endc

.end
