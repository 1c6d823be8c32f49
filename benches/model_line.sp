Main line with its tap loads, delay at a list of clock frequencies, bands and control voltages
.param freq_mhz=600 stop_ps=1e6 stop_below=0 settle_periods=6
.param period={1e-6/freq_mhz}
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
vvc vctrl 0 0.9

* clock with a real edge
vclk src 0 pulse(0 {vdd} {period/2} 40p 40p {period/2-40p} {period})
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

.csparam vdd={vdd}
.csparam stop_ps={stop_ps}
.csparam stop_below={stop_below}
.csparam settle_periods={settle_periods}

.control
set num_threads=1
* The points are vectors rather than parameters, so that the circuit is expanded once and
* each point only alters its sources.
compose freqs values 600 600
compose bands values 0 0
compose volts values 1.2 0.6
let half = vdd/2
let index = 0
while index < length(bands)
  destroy all
  let freq = freqs[index]
  let period = 1e-6/freq
  let code = bands[index]
  let level = volts[index]
  let bit3 = vdd*(floor(code/8) - 2*floor(code/16))
  let bit2 = vdd*(floor(code/4) - 2*floor(code/8))
  let bit1 = vdd*(floor(code/2) - 2*floor(code/4))
  let bit0 = vdd*(code - 2*floor(code/2))
  alter vb3 dc = $&bit3
  alter vb2 dc = $&bit2
  alter vb1 dc = $&bit1
  alter vb0 dc = $&bit0
  alter vvc dc = $&level
  let delay = period/2
  let edge = 40e-12
  let width = period/2 - edge
  alter @vclk[pulse] = [ 0 $&vdd $&delay $&edge $&edge $&width $&period ]
  let step = period/50
  * The bias nodes take several periods to settle once the stages switch, most at low vctrl.
  let settle = settle_periods*period
  let finish = settle + 1.6*period
  tran $&step $&finish 0 $&step

  * A tap that does not cross mid-supply after the settling time has no edge to measure,
  * because the stage is slower than half a period.
  let swing = 1
  foreach tap t0 p1 p2 p3 p4
    meas tran top max v($tap) from=$&settle to=$&finish
    meas tran bottom min v($tap) from=$&settle to=$&finish
    if top < half + 0.2
      let swing = 0
    end
    if bottom > half - 0.2
      let swing = 0
    end
  end
  let delay_ps = -1
  if swing > 0
    meas tran t0_rise when v(t0)=$&half rise=1 td=$&settle
    meas tran p1_rise when v(p1)=$&half rise=1 td=$&settle
    meas tran p2_rise when v(p2)=$&half rise=1 td=$&settle
    meas tran p3_rise when v(p3)=$&half rise=1 td=$&settle
    meas tran p4_rise when v(p4)=$&half rise=1 td=$&settle
    * a stage is shorter than half a period, so a negative spacing is taken modulo the period
    let stage1 = p1_rise - t0_rise
    let stage2 = p2_rise - p1_rise
    let stage3 = p3_rise - p2_rise
    let stage4 = p4_rise - p3_rise
    if stage1 < 0
      let stage1 = stage1 + period
    end
    if stage2 < 0
      let stage2 = stage2 + period
    end
    if stage3 < 0
      let stage3 = stage3 + period
    end
    if stage4 < 0
      let stage4 = stage4 + period
    end
    let delay_ps = 1e12*(stage1 + stage2 + stage3 + stage4)
    meas tran o_p4_rise when v(o_p4)=$&half rise=1 td=$&p4_rise
    let buffer_ps = 1e12*(o_p4_rise - p4_rise)
  end
  echo "point = $&index freq_mhz = $&freq band = $&code vctrl = $&level delay_ps = $&delay_ps"
  if swing > 0
    echo "point = $&index buffer_ps = $&buffer_ps"
  end
  * the list ends at a point below stop_below that has no edges or is longer than stop_ps
  set result = "$&delay_ps"
  destroy all
  if level < stop_below
    if $result < 0
      break
    end
    if $result > stop_ps
      break
    end
  end
  let index = index + 1
end
.endc
.end
