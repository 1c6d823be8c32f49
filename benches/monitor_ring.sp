Jitter monitor in ring mode, ring frequency at both trim states and the delay step
.param vctrl=1.0 band=0 code=16 freq_mhz=800
* band 0 at 1.0 V holds the main line near 1250 ps at tt
.param period={1e-6/freq_mhz}
.option method=trap

* supplies
vdd vdd 0 {vdd}
vdd_mon vdd_mon 0 {vdd}

* band and centring codes, trim state
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}
.param trim_high=0
vtrim trim 0 {vdd*trim_high}

* idle, then ring mode from 2 ns
* The ring has no stable operating point, so the run starts idle to give the DC solution one.
vmeas mode_meas 0 0
vring mode_ring 0 pwl(0 0 2n 0 2.05n {vdd})
vclear clear 0 0

* line clock keeps running in ring mode, through a driver like the corrector output
vclk src 0 pulse(0 {vdd} {period/2} 40p 40p {period/2-40p} {period})
rclk src drv 50
xd1p ckb drv vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n ckb drv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p ck_in ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd2n ck_in ckb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* control voltage and line bias
vvc vctrl 0 {vctrl}
xbias vctrl vbn vbp vdd 0 line_bias

.include ../circuits/delay_line.sp
.include ../circuits/monitor.sp
xmon ck_in mode_meas mode_ring trim c4 c3 c2 c1 c0 vbn vbp b3 b2 b1 b0
+ clear q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ring_div vdd_mon 0 monitor

* count outputs and ring_div load the logic's input bridges
cq9 q9 0 5f
cq8 q8 0 5f
cq7 q7 0 5f
cq6 q6 0 5f
cq5 q5 0 5f
cq4 q4 0 5f
cq3 q3 0 5f
cq2 q2 0 5f
cq1 q1 0 5f
cq0 q0 0 5f
cdiv ring_div 0 5f

.control
set num_threads=1

* seven ring periods after the ring has settled, in each trim state
set states = ( low high )
set index = 1
foreach level 0 1
  set state = $states[$index]
  alterparam trim_high=$level
  reset
  tran 15p 50n 0 15p
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  meas tran t_start when v(xmon.ring_out)=$&half rise=1 td=8n
  meas tran t_end when v(xmon.ring_out)=$&half rise=8 td=8n
  meas tran div_start when v(ring_div)=$&half rise=1 td=8n
  meas tran div_end when v(ring_div)=$&half rise=2 td=8n
  let ring_period = (t_end - t_start)/7
  let ring_mhz = 1e-6/ring_period
  let divide_ratio = (div_end - div_start)/ring_period
  echo "ring_{$state}_mhz = $&ring_mhz"
  echo "divide_ratio_$state = $&divide_ratio"
  set period_$state = "$&ring_period"
  let next = $index + 1
  set index = "$&next"
end

* the ring passes the replica twice a period
let delta_d_ps = 1e12*($period_high - $period_low)/2
echo "delta_d_ps = $&delta_d_ps"
.endc
.end
