Output phases under mismatch, band and control voltage searched to the detector's lock at 800 MHz
.param freq_mhz=800 vmid=0.9 vtop=1.3 steps=50 lock_tolerance=1p
.param period={1e-6/freq_mhz}
.option klu method=trap

* supplies
vline vdd_line 0 {vdd}
vbuf vdd_buf 0 {vdd}

* band code and control voltage, set by the search
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vvc vctrl 0 {vmid}

* clock with a real edge
vclk src 0 pulse(0 {vdd} {period/2} 40p 40p {period/2-40p} {period})
xd1p ckb src vdd_buf vdd_buf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n ckb src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p ck_in ckb vdd_buf vdd_buf sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd2n ck_in ckb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* line under test
.include ../circuits/delay_line.sp
xbias vctrl vbn vbp vdd_line 0 line_bias
xline ck_in t0 t0_n p1 n1 p2 n2 p3 n3 p4 n4 vbn vbp b3 b2 b1 b0 vdd_line 0 delay_line

* output and reference buffers with their loads, complement taps loaded as at the top level
xb0 p4 ph0 vdd_buf 0 out_buffer
xb90 p1 ph90 vdd_buf 0 out_buffer
xb180 p2 ph180 vdd_buf 0 out_buffer
xb270 p3 ph270 vdd_buf 0 out_buffer
xbref t0 ref_buf vdd_buf 0 out_buffer
cl0 ph0 0 50f
cl90 ph90 0 50f
cl180 ph180 0 50f
cl270 ph270 0 50f
clref ref_buf 0 50f
xl_t0n t0_n vdd_buf 0 tap_load
xl_n4 n4 vdd_buf 0 tap_load
xl_n1 n1 vdd_buf 0 tap_load
xl_n2 n2 vdd_buf 0 tap_load
xl_n3 n3 vdd_buf 0 tap_load

.csparam half={vdd/2}
.csparam supply={vdd}
.csparam period={period}
.csparam band_settle={4*period}
.csparam lock_settle={5*period}
.csparam tstep={period/steps}
.csparam vmid={vmid}
.csparam vtop={vtop}
.csparam lock_tolerance={lock_tolerance}

.control
set num_threads=1

* The sources are changed with alter, never alterparam and reset, so the netlist is read
* once and every point of the search sees the same mismatch.

* Search states: 0 band, 1 first vctrl step, 2 secant on vctrl, 3 done, -1 failed.
* The band is the lowest code whose delay at vmid reaches one period, as the loop bench
* chooses it. Codes 0 and 1 give the step of one code, which guesses the answer, and the
* search then closes in on it from both sides. The chosen band reaches one period at vmid,
* so its lock lies between vmid and vtop, and the secant is clamped there.
* Band points settle 4 cycles, which is within 1 ps of the delay. Lock points settle 5. On one
* sample at tt, 8 cycles moved no output spacing by more than 0.16 degree.
set state = 0
set code = 0
set low = -1
set high = 16
set delay_low = 0
set code_step = 0
set vnow = "$&vmid"
repeat 24
  if $state >= 0
    if $state < 3
      let code = $code
      let vnow = $vnow
      let level = supply*floor(code/8)
      alter vb3 dc = $&level
      let level = supply*(floor(code/4) - 2*floor(code/8))
      alter vb2 dc = $&level
      let level = supply*(floor(code/2) - 2*floor(code/4))
      alter vb1 dc = $&level
      let level = supply*(code - 2*floor(code/2))
      alter vb0 dc = $&level
      alter vvc dc = $&vnow
      if $state = 0
        let settle = band_settle
      else
        let settle = lock_settle
      end
      let tstop = settle + 1.05*period
      tran $&tstep $&tstop 0 $&tstep

      * The detector holds ref_buf to ph0 at one period, so the delay is the sum of the four
      * spacings from ref_buf through ph90, ph180 and ph270 to ph0, each under one period.
      meas tran ref_rise when v(ref_buf)=$&half rise=1 td=$&settle
      meas tran ph90_rise when v(ph90)=$&half rise=1 td=$&settle
      meas tran ph180_rise when v(ph180)=$&half rise=1 td=$&settle
      meas tran ph270_rise when v(ph270)=$&half rise=1 td=$&settle
      meas tran ph0_rise when v(ph0)=$&half rise=1 td=$&settle
      let stage1 = ph90_rise - ref_rise
      let stage2 = ph180_rise - ph90_rise
      let stage3 = ph270_rise - ph180_rise
      let stage4 = ph0_rise - ph270_rise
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
      let delay = stage1 + stage2 + stage3 + stage4
      echo "point band $&code vctrl $&vnow delay $&delay"

      if $state = 0
        if delay >= period
          set high = $code
          set delay_high = "$&delay"
        else
          if code = 1
            let step = delay - $delay_low
            set code_step = "$&step"
          end
          set low = $code
          set delay_low = "$&delay"
        end
        let low = $low
        let high = $high
        if high = low + 1
          if high > 15
            set state = -1
          end
        end
        if high = low + 1
          set code = $high
          set v1 = "$&vnow"
          set d1 = "$delay_high"
          let vnext = vnow + 0.1
          if vnext > vtop
            let vnext = vtop
          end
          set vnow = "$&vnext"
          set state = 1
        else
          let next = low + 1
          if low >= 1
            if $code_step > 0
              let next = low + ceil((period - $delay_low)/$code_step)
            end
          end
          if next >= high
            let next = high - 1
          end
          set code = "$&next"
        end
      else
        if abs(delay - period) < lock_tolerance
          echo "band = $&code"
          echo "vctrl = $&vnow"
          let delay_ps = delay*1e12
          echo "delay_ps = $&delay_ps"
          * edges in ps after the settling time, which keeps their printed digits
          let edge = (ref_rise - settle)*1e12
          echo "edge ref_buf $&edge"
          let edge = (ph0_rise - settle)*1e12
          echo "edge ph0 $&edge"
          let edge = (ph90_rise - settle)*1e12
          echo "edge ph90 $&edge"
          let edge = (ph180_rise - settle)*1e12
          echo "edge ph180 $&edge"
          let edge = (ph270_rise - settle)*1e12
          echo "edge ph270 $&edge"
          set state = 3
        else
          set v0 = "$v1"
          set d0 = "$d1"
          set v1 = "$&vnow"
          set d1 = "$&delay"
          let vnext = $v1 + (period - $d1)*($v1 - $v0)/($d1 - $d0)
          if vnext > vtop
            let vnext = vtop
          end
          if vnext < vmid
            let vnext = vmid
          end
          set vnow = "$&vnext"
          set state = 2
        end
      end
      destroy all
    end
  end
end
if $state < 3
  echo "note: search ended in state $state without reaching one period"
end
.endc
.end
