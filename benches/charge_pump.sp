Charge pump bench

.param vctrl0=0.9 period=1.25n width=300p cycles=8 tstart=2n
.param up_on=1 dn_on=0 hold_on=0 probe_on=0

.option method=trap

vdd vdd 0 {vdd}

* bias, 10 uA unit
iref vdd nbias 10u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector pulses through 50 ohm
vup up_src 0 pulse(0 {vdd*up_on} {tstart} 50p 50p {width-50p} {period})
vupn up_n_src 0 pulse({vdd} {vdd*(1-up_on)} {tstart} 50p 50p {width-50p} {period})
vdn dn_src 0 pulse(0 {vdd*dn_on} {tstart} 50p 50p {width-50p} {period})
vdnn dn_n_src 0 pulse({vdd} {vdd*(1-dn_on)} {tstart} 50p 50p {width-50p} {period})
rup up_src up 50
rupn up_n_src up_n 50
rdn dn_src dn 50
rdnn dn_n_src dn_n 50

vhold hold_src 0 {vdd*hold_on}
rhold hold_src hold 50
vpreset preset 0 0

* 10 uA for 5 ns into vctrl, to read the loop capacitance
iprobe 0 vctrl pulse(0 {10u*probe_on} {tstart} 10p 10p 5n 1)

xdut up up_n dn dn_n hold preset nbias vctrl vdd 0 charge_pump

* the next stages on vctrl
xwindow vctrl nbias low high vdd 0 vctrl_window

.ic v(vctrl)={vctrl0} v(xdut.dummy)={vctrl0}
.tran 5p {tstart+cycles*period}
.csparam tstart={tstart}
.csparam tend={tstart+cycles*period-100p}
.csparam cycles={cycles}
.csparam width={width}

.control
set num_threads=1

* loop capacitance
alterparam up_on=0
alterparam hold_on=1
alterparam probe_on=1
reset
tran 5p 8n
meas tran v_before find v(vctrl) at=$&tstart
meas tran v_after find v(vctrl) at=7.5n
let cap = 10e-6*5e-9/(v_after-v_before)
set cap_value = "$&cap"

* up only
alterparam up_on=1
alterparam hold_on=0
alterparam probe_on=0
reset
run
meas tran v_start find v(vctrl) at=$&tstart
meas tran v_end find v(vctrl) at=$&tend
let step_up = (v_end-v_start)/cycles
set step_up_value = "$&step_up"

* dn only
alterparam up_on=0
alterparam dn_on=1
reset
run
meas tran v_start find v(vctrl) at=$&tstart
meas tran v_end find v(vctrl) at=$&tend
let step_dn = (v_start-v_end)/cycles
set step_dn_value = "$&step_dn"

* both, equal pulses
alterparam up_on=1
reset
run
meas tran v_start find v(vctrl) at=$&tstart
meas tran v_end find v(vctrl) at=$&tend
let step_both = (v_end-v_start)/cycles
set step_both_value = "$&step_both"

* hold over 1.25 us with both pulses running, from 2 ns to 1.252 us
alterparam hold_on=1
reset
tran 20p 1.26u
meas tran v_start find v(vctrl) at=$&tstart
meas tran v_end find v(vctrl) at=1.252u
let droop = abs(v_end-v_start)

let cap = $cap_value
let step_up = $step_up_value
let step_dn = $step_dn_value
let step_both = $step_both_value
let loop_cap_pf = cap*1e12
let icp_up_ua = cap*step_up/width*1e6
let icp_dn_ua = cap*step_dn/width*1e6
let mismatch_pct = 200*(icp_up_ua-icp_dn_ua)/(icp_up_ua+icp_dn_ua)
let both_mv_per_cycle = step_both*1e3
let hold_droop_mv = droop*1e3
echo "loop_cap_pf = $&loop_cap_pf"
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "both_mv_per_cycle = $&both_mv_per_cycle"
echo "hold_droop_mv = $&hold_droop_mv"
.endc

.end
