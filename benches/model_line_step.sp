Main line with its tap loads, delay of each edge after a step of vctrl at the lock points
.param freq_mhz=800 settle_periods=10 after_periods=16 step_v=0.04 steps=50
.option klu method=trap

.include ../circuits/delay_line.sp

* supplies
vline vdd_line 0 {vdd}
vbuf vdd_buf 0 {vdd}

* band code and control voltage, set for each point
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vvc vctrl 0 pwl(0 0.9 1 0.9)

* clock with a real edge
vclk src 0 pulse(0 {vdd} {1e-6/freq_mhz/2} 40p 40p {1e-6/freq_mhz/2-40p} {1e-6/freq_mhz})
xd1p ckb src vdd_buf vdd_buf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n ckb src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p ck_in ckb vdd_buf vdd_buf sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd2n ck_in ckb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* line under test
xbias vctrl vbn vbp vdd_line 0 line_bias
xline ck_in t0 t0_n p1 n1 p2 n2 p3 n3 p4 n4 vbn vbp b3 b2 b1 b0 vdd_line 0 delay_line

* tap loads as at the top level
xo_t0 t0 o_t0 vdd_buf 0 out_buffer
xo_p1 p1 o_p1 vdd_buf 0 out_buffer
xo_p2 p2 o_p2 vdd_buf 0 out_buffer
xo_p3 p3 o_p3 vdd_buf 0 out_buffer
xo_p4 p4 o_p4 vdd_buf 0 out_buffer
xo_n4 n4 o_n4 vdd_buf 0 out_buffer
xl_t0n t0_n vdd_buf 0 tap_load
xl_n1 n1 vdd_buf 0 tap_load
xl_n2 n2 vdd_buf 0 tap_load
xl_n3 n3 vdd_buf 0 tap_load
cl_t0 o_t0 0 50f
cl_p1 o_p1 0 50f
cl_p2 o_p2 0 50f
cl_p3 o_p3 0 50f
cl_p4 o_p4 0 50f
cl_n4 o_n4 0 50f

* the idle replica's gates and the wires on the bias nodes, as at the top level
xreplica 0 r0 r0_n r1 r1_n r2 r2_n r3 r3_n r4 r4_n vbn vbp b3 b2 b1 b0 vdd_line 0 delay_line
cw_vbn vbn 0 10f
cw_vbp vbp 0 10f
cw_ck ck_in 0 10f

.csparam vdd={vdd}
.csparam settle_periods={settle_periods}
.csparam after_periods={after_periods}
.csparam step_v={step_v}
.csparam steps={steps}

.control
set num_threads=1
compose freqs values 800 800
compose bands values 0 0
compose volts values 0.9 0.9
let half = vdd/2
let index = 0
while index < length(bands)
  destroy all
  let freq = freqs[index]
  let period = 1e-6/freq
  let code = bands[index]
  let level = volts[index]
  let below = level - step_v/2
  let above = volts[index] + step_v/2
  let bit3 = vdd*(floor(code/8) - 2*floor(code/16))
  let bit2 = vdd*(floor(code/4) - 2*floor(code/8))
  let bit1 = vdd*(floor(code/2) - 2*floor(code/4))
  let bit0 = vdd*(code - 2*floor(code/2))
  alter vb3 dc = $&bit3
  alter vb2 dc = $&bit2
  alter vb1 dc = $&bit1
  alter vb0 dc = $&bit0
  let delay = period/2
  let edge = 40e-12
  let width = period/2 - edge
  alter @vclk[pulse] = [ 0 $&vdd $&delay $&edge $&edge $&width $&period ]
  let step = period/steps
  let settle = settle_periods*period
  let pause = settle - period/2
  let horizon = settle + (after_periods + 3)*period

  * A single run pauses half a period before the settling ends and takes the next buffered
  * reference edge, where the pump's charge arrives in the loop, as one period after the last.
  * The ramp of vctrl is set at that edge while the run is paused.
  alter @vvc[pwl] = [ 0 $&below 1 $&below ]
  stop when time > $&pause
  tran $&step $&horizon 0 $&step
  let from = settle - 1.5*period
  meas tran last_ref when v(o_t0)=$&half rise=1 td=$&from
  let at = last_ref + period
  if at <= settle
    let at = at + period
  end
  let stop_at = at + 50e-12
  alter @vvc[pwl] = [ 0 $&below $&at $&below $&stop_at $&above 1 $&above ]
  delete all
  let finish = at + (after_periods + 2)*period
  stop when time > $&finish
  resume
  delete all

  * delay of each edge launched at t0 from two before the step, as the sum of its four stage delays
  let before_edge = at - period
  meas tran launch when v(t0)=$&half rise=1 td=$&before_edge
  let launched = launch
  let edge_index = -2
  while edge_index < after_periods
    let from = launched + (edge_index - 0.25)*period
    meas tran t0_at when v(t0)=$&half rise=1 td=$&from
    meas tran p1_at when v(p1)=$&half rise=1 td=$&t0_at
    meas tran p2_at when v(p2)=$&half rise=1 td=$&p1_at
    meas tran p3_at when v(p3)=$&half rise=1 td=$&p2_at
    meas tran p4_at when v(p4)=$&half rise=1 td=$&p3_at
    let delay_ps = 1e12*(p4_at - t0_at)
    echo "edge = $&index k = $&edge_index freq_mhz = $&freq band = $&code vctrl = $&level delay_ps = $&delay_ps"
    let edge_index = edge_index + 1
  end
  destroy all
  let index = index + 1
end
.endc
.end
