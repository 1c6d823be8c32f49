Charge pump bench, pulsed from the phase-frequency detector as in lock, with the preset

.param period=1.25n offset=200p offset_long=400p preset_time=20n
.param tfirst=1n
.param ta={tfirst+2*period-300p}
.param tb={ta+8*period}
.param tc={tb+4*period}
.param td={tc+2*period}
.param tpreset=500p

.option method=trap

* supplies
vdd vdd 0 {vdd}
vdd_pump vdd_pump 0 {vdd}

* bias, 10 uA unit
iref vdd nbias 10u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clocks through the output buffers
* For ten cycles the feedback edge coincides with the reference, so both
* detector outputs give their minimum pulse as in lock. After that it lags by
* offset for four cycles and by offset_long for two, and the difference
* between these long up pulses gives the up current.
vref ref_src 0 pulse(0 {vdd} {tfirst} 50p 50p {period/2-50p} {period})
vfb_even fb_even 0 pulse(0 {vdd} {tfirst} 50p 50p {period/2-50p} {period} 10)
vfb_late fb_late fb_even pulse(0 {vdd} {tfirst+10*period+offset} 50p 50p {period/2-50p} {period} 4)
vfb_later fb_src fb_late pulse(0 {vdd} {tfirst+14*period+offset_long} 50p 50p {period/2-50p} {period})
rref ref_src ref_in 50
rfb fb_src fb_in 50

* one buffer pair and detector for each pump, loaded as in the IP
xbref_lo ref_in ref_lo vdd 0 out_buffer
xbfb_lo fb_in fb_lo vdd 0 out_buffer
xbref_mid ref_in ref_mid vdd 0 out_buffer
xbfb_mid fb_in fb_mid vdd 0 out_buffer
xbref_hi ref_in ref_hi vdd 0 out_buffer
xbfb_hi fb_in fb_hi vdd 0 out_buffer
cref_lo ref_lo 0 50f
cfb_lo fb_lo 0 50f
cref_mid ref_mid 0 50f
cfb_mid fb_mid 0 50f
cref_hi ref_hi 0 50f
cfb_hi fb_hi 0 50f
vrelease release_src 0 pwl(0 0 300p 0 350p {vdd})
rrelease release_src release 50
xpfd_lo ref_lo fb_lo release up_lo up_n_lo dn_lo dn_n_lo vdd 0 pfd
xpfd_mid ref_mid fb_mid release up_mid up_n_mid dn_mid dn_n_mid vdd 0 pfd
xpfd_hi ref_hi fb_hi release up_hi up_n_hi dn_hi dn_n_hi vdd 0 pfd

* preset for its logic state
vpreset preset_src 0 pwl(0 0 {tpreset} 0 {tpreset+50p} {vdd} {tpreset+preset_time} {vdd} {tpreset+preset_time+50p} 0)
rpreset preset_src preset 50
vzero zero 0 0
vlow low_src 0 0
vhigh high_src 0 {vdd}
rlow low_src idle 50
rhigh high_src idle_n 50

* pumps at 0.6, 0.9 and 1.2 V, and two preset from the ends of the range
xpump_lo up_lo up_n_lo dn_lo dn_n_lo zero zero nbias vctrl_lo vdd 0 charge_pump
xpump_mid up_mid up_n_mid dn_mid dn_n_mid zero zero nbias vctrl_mid vdd_pump 0 charge_pump
xpump_hi up_hi up_n_hi dn_hi dn_n_hi zero zero nbias vctrl_hi vdd 0 charge_pump
xpreset_lo idle idle_n idle idle_n zero preset nbias vctrl_plo vdd 0 charge_pump
xpreset_hi idle idle_n idle idle_n zero preset nbias vctrl_phi vdd 0 charge_pump

* next stages
xlock_lo up_lo dn_lo zero early_lo late_lo stall_lo vdd 0 lock_window
xlock_mid up_mid dn_mid zero early_mid late_mid stall_mid vdd 0 lock_window
xlock_hi up_hi dn_hi zero early_hi late_hi stall_hi vdd 0 lock_window
xline_lo vctrl_lo vbn_lo vbp_lo vdd 0 line_bias
xline_mid vctrl_mid vbn_mid vbp_mid vdd 0 line_bias
xline_hi vctrl_hi vbn_hi vbp_hi vdd 0 line_bias
xline_plo vctrl_plo vbn_plo vbp_plo vdd 0 line_bias
xline_phi vctrl_phi vbn_phi vbp_phi vdd 0 line_bias
xwindow_lo vctrl_lo nbias low_lo high_lo vdd 0 vctrl_window
xwindow_mid vctrl_mid nbias low_mid high_mid vdd 0 vctrl_window
xwindow_hi vctrl_hi nbias low_hi high_hi vdd 0 vctrl_window
xwindow_plo vctrl_plo nbias low_plo high_plo vdd 0 vctrl_window
xwindow_phi vctrl_phi nbias low_phi high_phi vdd 0 vctrl_window

.ic v(vctrl_lo)=0.6 v(vctrl_mid)=0.9 v(vctrl_hi)=1.2 v(vctrl_plo)=0.5 v(vctrl_phi)=1.3

* 12.5 ps is the longest step that kept the net charge within 0.2% of a
* 6.25 ps run at tt.
.tran 12.5p {td+200p}
.csparam ta={ta}
.csparam tb={tb}
.csparam tc={tc}
.csparam td={td}
.csparam tend={tpreset+preset_time}
.csparam half={vdd/2}

.control
set num_threads=1
run

* pulse widths at the pump inputs, both pulsing and up late
meas tran width_up_lo trig v(up_lo) val=$&half rise=1 td=$&ta targ v(up_lo) val=$&half fall=1 td=$&ta
meas tran width_dn_lo trig v(dn_lo) val=$&half rise=1 td=$&ta targ v(dn_lo) val=$&half fall=1 td=$&ta
meas tran width_late_lo trig v(up_lo) val=$&half rise=1 td=$&tb targ v(up_lo) val=$&half fall=1 td=$&tb
meas tran width_later_lo trig v(up_lo) val=$&half rise=1 td=$&tc targ v(up_lo) val=$&half fall=1 td=$&tc
meas tran width_up_mid trig v(up_mid) val=$&half rise=1 td=$&ta targ v(up_mid) val=$&half fall=1 td=$&ta
meas tran width_dn_mid trig v(dn_mid) val=$&half rise=1 td=$&ta targ v(dn_mid) val=$&half fall=1 td=$&ta
meas tran width_late_mid trig v(up_mid) val=$&half rise=1 td=$&tb targ v(up_mid) val=$&half fall=1 td=$&tb
meas tran width_later_mid trig v(up_mid) val=$&half rise=1 td=$&tc targ v(up_mid) val=$&half fall=1 td=$&tc
meas tran width_up_hi trig v(up_hi) val=$&half rise=1 td=$&ta targ v(up_hi) val=$&half fall=1 td=$&ta
meas tran width_dn_hi trig v(dn_hi) val=$&half rise=1 td=$&ta targ v(dn_hi) val=$&half fall=1 td=$&ta
meas tran width_late_hi trig v(up_hi) val=$&half rise=1 td=$&tb targ v(up_hi) val=$&half fall=1 td=$&tb
meas tran width_later_hi trig v(up_hi) val=$&half rise=1 td=$&tc targ v(up_hi) val=$&half fall=1 td=$&tc

* vctrl sampled 300 ps ahead of a reference edge
meas tran lo_a find v(vctrl_lo) at=$&ta
meas tran lo_b find v(vctrl_lo) at=$&tb
meas tran lo_c find v(vctrl_lo) at=$&tc
meas tran lo_d find v(vctrl_lo) at=$&td
meas tran mid_a find v(vctrl_mid) at=$&ta
meas tran mid_b find v(vctrl_mid) at=$&tb
meas tran mid_c find v(vctrl_mid) at=$&tc
meas tran mid_d find v(vctrl_mid) at=$&td
meas tran hi_a find v(vctrl_hi) at=$&ta
meas tran hi_b find v(vctrl_hi) at=$&tb
meas tran hi_c find v(vctrl_hi) at=$&tc
meas tran hi_d find v(vctrl_hi) at=$&td
meas tran preset_from_low find v(vctrl_plo) at=$&tend
meas tran preset_from_high find v(vctrl_phi) at=$&tend
meas tran pump_current avg i(vdd_pump) from=$&ta to=$&tb

* The up current over the loop capacitance comes from the two long pulse
* widths, both far above the minimum, so the capacitance cancels from the
* share. The share times the minimum pulse is the static phase error that the
* loop would need to cancel the net charge.
let lo_both = (lo_b-lo_a)/8
let lo_charge = ((lo_d-lo_c)/2-(lo_c-lo_b)/4)*(width_up_lo+width_dn_lo)/2/(width_later_lo-width_late_lo)
let net_charge_lo_pct = 100*lo_both/lo_charge
let mid_both = (mid_b-mid_a)/8
let mid_charge = ((mid_d-mid_c)/2-(mid_c-mid_b)/4)*(width_up_mid+width_dn_mid)/2/(width_later_mid-width_late_mid)
let net_charge_mid_pct = 100*mid_both/mid_charge
let hi_both = (hi_b-hi_a)/8
let hi_charge = ((hi_d-hi_c)/2-(hi_c-hi_b)/4)*(width_up_hi+width_dn_hi)/2/(width_later_hi-width_late_hi)
let net_charge_hi_pct = 100*hi_both/hi_charge
let one_charge_mv = mid_charge*1e3
let both_up_width_ps = width_up_mid*1e12
let both_dn_width_ps = width_dn_mid*1e12
let pump_power_mw = -pump_current*2*half*1e3
let preset_v = preset_from_low
let preset_spread_mv = abs(preset_from_high-preset_from_low)*1e3
echo "net_charge_lo_pct = $&net_charge_lo_pct"
echo "net_charge_mid_pct = $&net_charge_mid_pct"
echo "net_charge_hi_pct = $&net_charge_hi_pct"
echo "one_charge_mv = $&one_charge_mv"
echo "both_up_width_ps = $&both_up_width_ps"
echo "both_dn_width_ps = $&both_dn_width_ps"
echo "pump_power_mw = $&pump_power_mw"
echo "preset_v = $&preset_v"
echo "preset_spread_mv = $&preset_spread_mv"
.endc

.end
