Duty-cycle corrector in closed loop, line stood in for by inverters
.param vdd=1.8 freq_mhz=800 duty_in_pct=40
.param period={1e-6/freq_mhz} edge=50p
.param low_width={period*duty_in_pct/100-edge}
.param release=10n

.subckt inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

vsup vdd 0 {vdd}
xbias vdd nbias pbias vdd 0 bias

* input clock, low for duty_in_pct so that the inverter gives it high
vclk src 0 pulse({vdd} 0 {period/2} {edge} {edge} {low_width} {period})
rsrc src src_r 50
xdrive src_r in vdd 0 inverter

* corrector, held at mid-scale until release
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
xdut in ph0 ph0_n hold nbias ck_in vdd 0 dcc
cck ck_in 0 7f

* stand-in for the line
xline1 ck_in line1 vdd 0 inverter
xline2 line1 line2 vdd 0 inverter
xline3 line2 line3 vdd 0 inverter
xline4 line3 line4 vdd 0 inverter

* output buffers with their clock loads
xbuf0 line4 ph0 vdd 0 out_buffer
xbuf1 line3 ph0_n vdd 0 out_buffer
cph0 ph0 0 50f
cph0_n ph0_n 0 50f

.option method=trap
.tran {period/200} {release+240n}

.control
set num_threads=1
run
* per-cycle duty of ph0 from release to the end
meas tran t_first when v(ph0)=0.9 rise=1 from=10.1n
let t_end = time[length(time)-1]
let k = 0
let last_rise = t_first
let dutylist = vector(400)*0
let timelist = vector(400)*0
while k < 399
  if last_rise > t_end - 2.5n
    break
  end
  meas tran t_fall when v(ph0)=0.9 fall=1 from=$&last_rise
  meas tran t_next when v(ph0)=0.9 rise=1 from=$&t_fall
  let dutylist[k] = 100*(t_fall-last_rise)/(t_next-last_rise)
  let timelist[k] = t_next
  let last_rise = t_next
  let k = k + 1
end
let ncycles = k
let sum = 0
let j = ncycles - 20
while j < ncycles
  let sum = sum + dutylist[j]
  let j = j + 1
end
let duty_pct = sum/20
echo "duty_pct = $&duty_pct"
let j = ncycles - 1
let settle_ns = 0
while j >= 0
  if abs(dutylist[j]-duty_pct) > 1
    let settle_ns = (timelist[j]-10n)*1e9
    break
  end
  let j = j - 1
end
echo "settle_ns = $&settle_ns"
let t_last = timelist[ncycles-20]
meas tran vctl_end avg v(xdut.vctl) from=$&t_last to=$&t_end
echo "vctl_v = $&vctl_end"
.endc
.end
