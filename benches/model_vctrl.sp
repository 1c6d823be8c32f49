Window comparators on a slow ramp of vctrl, and the pump's preset from the bottom of the range
.param ramp_time=1u preset_from=0.5 preset_start=20n
.option klu method=trap

vdd vdd 0 {vdd}

* bias, 10 uA unit
iref vdd nbias 10u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp over the control range and back, through the loop capacitor's value
vramp ramp 0 pwl(0 0.4 {ramp_time} 1.4 {2*ramp_time} 0.4)
rramp ramp vctrl 1k
cloop vctrl 0 1p
xwin vctrl nbias low high vdd 0 vctrl_window

* preset, with the pump's loads at the top level
vzero zero 0 0
vhigh high_src 0 {vdd}
vpreset preset_src 0 pwl(0 0 {preset_start} 0 {preset_start+50p} {vdd})
rpreset preset_src preset 50
xpump high_src zero high_src zero high_src preset nbias vpre vdd 0 charge_pump
xwin_pre vpre nbias low_pre high_pre vdd 0 vctrl_window
xlb_pre vpre vbn_pre vbp_pre vdd 0 line_bias
.ic v(vpre)={preset_from} v(xpump.dummy)={preset_from}

.tran 1n {2*ramp_time} 0 1n

* window thresholds, mean of the rising and falling crossings, then the preset level and the
* time to reach 63% of the way there
.csparam half={vdd/2}
.csparam preset_from={preset_from}
.csparam preset_start={preset_start}
.csparam preset_end={preset_start+400n}

.control
set num_threads=1
run
meas tran low_up find v(vctrl) when v(low)=$&half fall=1
meas tran high_up find v(vctrl) when v(high)=$&half rise=1
meas tran high_down find v(vctrl) when v(high)=$&half fall=1
meas tran low_down find v(vctrl) when v(low)=$&half rise=1
let v_low = (low_up + low_down)/2
let v_high = (high_up + high_down)/2
meas tran preset_v find v(vpre) at=$&preset_end
let target = preset_from + 0.632*(preset_v - preset_from)
meas tran preset_63 when v(vpre)=$&target rise=1 td=$&preset_start
let preset_tau_ns = 1e9*(preset_63 - preset_start)
echo "v_low = $&v_low"
echo "v_high = $&v_high"
echo "preset_v = $&preset_v"
echo "preset_tau_ns = $&preset_tau_ns"
.endc
.end
