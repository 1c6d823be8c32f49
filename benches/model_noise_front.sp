Noise of the receiver and the corrector, each stage at its trip and the corrector's control at its level over a cycle
.param sense=1k vcm=0.9 vctl_cycle=0.5
* KLU breaks .noise, so this deck keeps the default solver.
.option klu=0

* supplies and the corrector's current reference
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vhigh high 0 {vdd}
vzero zero 0 0
iref vdd nbias 10u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* receiver's amplifier at its trip, set by a noiseless current into in_p, its input the pad source
vrp rp_src 0 dc {vcm} ac 1
vrn rn_src 0 dc {vcm}
rrp rp_src rp_pad 50 noisy=0
rrn rn_src rn_pad 50 noisy=0
crp rp_pad 0 30f
crn rn_pad 0 30f
irtrip 0 xrxa.in_p dc 0
xrxa rp_pad rn_pad rxa_out vdd 0 clock_rx
xrxa_load rxa_out zero zero zero nbias rxa_ck vdd 0 dcc

* receiver's output inverter, its input driven at the amplifier node
vramp xrxb.amp 0 dc 0.9 ac 1
xrxb rn_pad rn_pad rxb_out vdd 0 clock_rx
xrxb_load rxb_out zero zero zero nbias rxb_ck vdd 0 dcc

* corrector's threshold adjuster on the slowed edge, and its sharpening inverter, each driven at
* its input with the control voltage of the cycle
vcslow xdcca.slow 0 dc 0.9 ac 1
vcctla xdcca.vctl 0 dc 0.5
xdcca zero zero zero zero nbias dcca_out vdd 0 dcc
vcskew xdccb.skew 0 dc 0.9 ac 1
vcctlb xdccb.vctl 0 dc 0.5
xdccb zero zero zero zero nbias dccb_out vdd 0 dcc
cdcca dcca_out 0 20f
cdccb dccb_out 0 20f

* slowed edge held at mid-supply by a noiseless sense resistor, input high (falling) and low (rising)
xdccc high zero zero zero nbias dccc_out vdd 0 dcc
xdccd zero zero zero zero nbias dccd_out vdd 0 dcc
rdccc xdccc.slow mid {sense} noisy=0
rdccd xdccd.slow mid {sense} noisy=0

* integrator with ph0 at the level that holds the control voltage of the cycle
vcph0 dcce_ph0 0 dc 0.9 ac 1
xdcce zero dcce_ph0 zero zero nbias dcce_out vdd 0 dcc

.csparam sense={sense}
.csparam vctl_cycle={vctl_cycle}
.csparam half={vdd/2}
.csparam supply={vdd}

.control
set num_threads=1
* The corrector's control over a cycle comes from the cycle deck. That deck's loop stays out of
* this one, because the DC sweeps below did not converge with it at ss.
let vctl_level = vctl_cycle
set vctl_cycle = "$&vctl_level"
alter vcctla dc = $vctl_cycle
alter vcctlb dc = $vctl_cycle

* trip of each stage from a sweep of its input
dc irtrip -2u 2u 5n
meas dc rx_bias when v(rxa_out)=$&half
set rx_bias = "$&rx_bias"
dc vramp 0 $&supply 2m
meas dc amp_trip when v(rxb_out)=$&half
set amp_trip = "$&amp_trip"
dc vcslow 0 $&supply 2m
meas dc slow_trip when v(xdcca.skew)=$&half
set slow_trip = "$&slow_trip"
dc vcskew 0 $&supply 2m
meas dc skew_trip when v(xdccb.sharp)=$&half
set skew_trip = "$&skew_trip"
echo "front = 0 rx_bias = $rx_bias amp_trip = $amp_trip slow_trip = $slow_trip skew_trip = $skew_trip"
alter irtrip dc = $rx_bias
alter vramp dc = $amp_trip
alter vcslow dc = $slow_trip
alter vcskew dc = $skew_trip

* integrator, coarse then fine, because its gain from ph0 to vctl is that of an open amplifier
let low = half - 0.2
let high = half + 0.2
dc vcph0 $&low $&high 1m
meas dc ph0_coarse when v(xdcce.vctl)=$vctl_cycle
set ph0_coarse = "$&ph0_coarse"
let low = $ph0_coarse - 2m
let high = $ph0_coarse + 2m
dc vcph0 $&low $&high 10u
meas dc ph0_hold when v(xdcce.vctl)=$vctl_cycle
set ph0_hold = "$&ph0_hold"
alter vcph0 dc = $ph0_hold
op
let i_slow_dn = (half - v(xdccc.slow))/sense
let i_slow_up = (v(xdccd.slow) - half)/sense
let vctl_hold = v(xdcce.vctl)
echo "front = 0 ph0_hold = $ph0_hold vctl_hold = $&vctl_hold i_slow_dn = $&i_slow_dn i_slow_up = $&i_slow_up"

set kinds = ( rx_input rx_inverter dcc_edge dcc_sharp dcc_slow_dn dcc_slow_up dcc_integrator )
set outputs = ( "v(xrxa.amp)" "v(rxb_out)" "v(xdcca.skew)" "v(xdccb.sharp)" "v(xdccc.slow)" "v(xdccd.slow)" "v(xdcce.vctl)" )
set inputs = ( vrp vramp vcslow vcskew vcslow vcslow vcph0 )
* The counter is a string variable, because each noise analysis makes a new current plot.
foreach kind 1 2 3 4 5 6 7
  noise $outputs[$kind] $inputs[$kind] dec 5 1e4 1e10
  setplot previous
  let count = length(frequency)
  let row = 0
  while row < count
    let at = frequency[row]
    let density = onoise_spectrum[row]
    let referred = inoise_spectrum[row]
    echo "spectrum = 0 kind = $kinds[$kind] freq = $&at density = $&density"
    echo "spectrum = 0 kind = $kinds[$kind]_in freq = $&at density = $&referred"
    let row = row + 1
  end
end
.endc
.end
