Phase-frequency detector bench

.param period=1.25n lag=100p trelease=9.2n tstop=22n

.option method=trap

* supplies
vdd vdd 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}

* bias, 10 uA unit
iref vdd nbias 10u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clocks through the output buffers
vref ref_src 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
vfb fb_src 0 pulse(0 {vdd} {1n+lag} 50p 50p {period/2-50p} {period})
rref ref_src ref_in 50
rfb fb_src fb_in 50
xbref ref_in ref vdd 0 out_buffer
xbfb fb_in fb vdd 0 out_buffer

* release, asserted 300 ps ahead of a reference edge
vrel release_src 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})
rrel release_src release 50

xdut ref fb release up up_n dn dn_n vdd_pfd 0 pfd

* loads
vhold hold 0 0
vpreset preset 0 0
vclear clear 0 0
xpump up up_n dn dn_n hold preset nbias vctrl vdd 0 charge_pump
xwindow up dn clear early late stall vdd 0 lock_window
.ic v(vctrl)=0.9 v(xpump.dummy)=0.9

.tran 5p {tstop}
.csparam half={vdd/2}
.csparam trelease={trelease}

.control
set num_threads=1
run

* release delay Drel, reference edge to the end of reset
meas tran drel trig v(ref) val=$&half rise=1 td=$&trelease targ v(xdut.rst) val=$&half fall=1 td=$&trelease

* pulse widths after settling, fb lagging by lag
meas tran width_up trig v(up) val=$&half rise=1 td=15n targ v(up) val=$&half fall=1 td=15n
meas tran width_min trig v(dn) val=$&half rise=1 td=15n targ v(dn) val=$&half fall=1 td=15n

* complement alignment
meas tran skew_ur trig v(up) val=$&half rise=1 td=15n targ v(up_n) val=$&half fall=1 td=15n
meas tran skew_uf trig v(up) val=$&half fall=1 td=15n targ v(up_n) val=$&half rise=1 td=15n
meas tran skew_dr trig v(dn) val=$&half rise=1 td=15n targ v(dn_n) val=$&half fall=1 td=15n
meas tran skew_df trig v(dn) val=$&half fall=1 td=15n targ v(dn_n) val=$&half rise=1 td=15n

* detector power over eight cycles in tracking
meas tran current avg i(vdd_pfd) from=10.5n to=20.5n

let drel_ps = drel*1e12
let up_width_ps = width_up*1e12
let pulse_min_ps = width_min*1e12
let skew_up_rise_ps = skew_ur*1e12
let skew_up_fall_ps = skew_uf*1e12
let skew_dn_rise_ps = skew_dr*1e12
let skew_dn_fall_ps = skew_df*1e12
let pfd_power_mw = -current*2*half*1e3
echo "drel_ps = $&drel_ps"
echo "up_width_ps = $&up_width_ps"
echo "pulse_min_ps = $&pulse_min_ps"
echo "skew_up_rise_ps = $&skew_up_rise_ps"
echo "skew_up_fall_ps = $&skew_up_fall_ps"
echo "skew_dn_rise_ps = $&skew_dn_rise_ps"
echo "skew_dn_fall_ps = $&skew_dn_fall_ps"
echo "pfd_power_mw = $&pfd_power_mw"
.endc

.end
