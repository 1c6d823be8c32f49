Duty-cycle corrector behind the receiver, in closed loop through a stand-in for the line up to its sensed tap
.param vdd=1.8 freq_mhz=800 duty_in_pct=40 vcm=0.6 vdiff_pp=0.4
* source edge, and pad with wire on each input
.param edge=50p cpad=30f
.param steps=60 settled=60n
.param period={1e-6/freq_mhz}
.param width={period*duty_in_pct/100-edge}
.param release=30n frozen_cycles=40
.param freeze_at={release+settled+22*period}
.option klu method=trap

.subckt inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

vsup vdd 0 {vdd}
vdcc vdd_dcc 0 {vdd}
xbias vdd nbias pbias vdd 0 bias

* forwarded clock, 100 ohm differential source with pad capacitance
vp src_p 0 pulse({vcm-vdiff_pp/4} {vcm+vdiff_pp/4} {period/2} {edge} {edge} {width} {period})
vn src_n 0 pulse({vcm+vdiff_pp/4} {vcm-vdiff_pp/4} {period/2} {edge} {edge} {width} {period})
rp src_p clk_p 50
rn src_n clk_n 50
* The pads stay at a literal 30 fF with the rest of cpad beside them, because a parameter in
* their place rounds differently and moves the default runs' figures slightly.
cpadp clk_p 0 30f
cpadn clk_n 0 30f
cextp clk_p 0 {cpad-30f}
cextn clk_n 0 {cpad-30f}

* receiver
xrx clk_p clk_n rx_out vdd 0 clock_rx
cw_rx rx_out 0 3f

* corrector, held at mid-scale while the receiver's coupling settles, then frozen after the
* measured cycles while the tap loses its pulses
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
vfreeze freeze 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0 {freeze_at} 0 {freeze_at+100p} {vdd})
vpass pass 0 pwl(0 {vdd} {freeze_at+2*period} {vdd} {freeze_at+2*period+100p} 0)
xdut rx_out tap hold freeze nbias ck_in vdd_dcc 0 dcc

* loads on ck_in: line, logic divider, monitor gate and wire
xdiv ck_in clk_logic vdd 0 tspc_div4
cmon ck_in 0 3f
cw_ck ck_in 0 10f

* stand-in for the line
* A copy of the line's splitter loads ck_in as the line does, and two chains of four inverters give
* p4 and n4. The whole line would cost four times the CPU time. The first gate of the p4 chain
* stops passing pulses once pass falls, as a slow line swallows short pulses during acquisition.
xtp sp_p 0 ck_in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn sp_p vdd ck_in 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip sp_n ck_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin sp_n ck_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1p p_1 sp_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2p p_1 pass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1n p_1 sp_p g_1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg2n g_1 pass 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 p_1 p_2 vdd 0 inverter
xp3 p_2 p_3 vdd 0 inverter
xp4 p_3 p4 vdd 0 inverter
xn1 sp_n n_1 vdd 0 inverter
xn2 n_1 n_2 vdd 0 inverter
xn3 n_2 n_3 vdd 0 inverter
xn4 n_3 n4 vdd 0 inverter

* output buffer of the sensed tap, and the complement loaded like a buffer input
xbuf0 p4 tap vdd 0 out_buffer
xloadn4 n4 vdd 0 tap_load
ctap tap 0 50f

.tran {period/steps} {freeze_at+frozen_cycles*period} 0 {period/steps}

.control
set num_threads=1
* operating point, which the post step checks against the rails
op
echo operating point > op_listing.txt
print all >> op_listing.txt
echo end of operating point >> op_listing.txt
setplot const
run

* rising edges of the input and of ck_in from the last 10 ns of the hold to the end of the run
* The window is a whole number of input cycles and starts half a cycle after a rising edge of
* ck_in, so a clock that passes every edge gives equal counts while the corrector moves its
* edges by less than half a cycle.
let half = v(vdd)[0]/2
meas tran t_release when v(hold)=$&half fall=1
let vdiff = v(clk_p) - v(clk_n)
meas tran in_rise_a when vdiff=0 rise=5
meas tran in_rise_b when vdiff=0 rise=6
let in_period = in_rise_b - in_rise_a
let t_last = time[length(time)-1]
let points = length(time)
let step_time = time[1,points-1]
let in_high = vdiff gt 0
let ck_is_high = v(ck_in) gt half
let in_rises = in_high[1,points-1] * (1 - in_high[0,points-2])
let ck_rises = ck_is_high[1,points-1] * (1 - ck_is_high[0,points-2])
let hold_end = t_release - 10n
let after_hold = ck_rises * (step_time ge hold_end)
let ck_first = vecmin(after_hold*step_time + (1 - after_hold)*t_last)
let window_from = hold_end + in_period/2
if ck_first < hold_end + in_period
  let window_from = ck_first + in_period/2
end
let window_cycles = floor((t_last - window_from)/in_period) - 1
let window_to = window_from + window_cycles*in_period
let in_window = (step_time ge window_from) * (step_time lt window_to)
let in_edges = mean(in_rises*in_window)*(points-1)
let ck_edges = mean(ck_rises*in_window)*(points-1)
let missed_edges = in_edges - ck_edges
echo "in_edges = $&in_edges"
echo "missed_edges = $&missed_edges"

* share of time that ck_in is high while held, which must show that it toggles
let ck_high = v(ck_in) gt half
let t_hold = t_release - 10n
meas tran hold_high avg ck_high from=$&t_hold to=$&t_release
let hold_duty_pct = 100*hold_high
echo "hold_duty_pct = $&hold_duty_pct"

* The cycle measures below cannot step over a missing edge, so they run only when ck_in passed
* every input edge, and the rows that read them fail for want of a figure otherwise.
if missed_edges = 0

* duty of the tap in every cycle from the release to the freeze
meas tran t_end when v(freeze)=$&half rise=1
meas tran t_first when v(tap)=$&half rise=1 from=$&t_release
meas tran t_second when v(tap)=$&half rise=2 from=$&t_release
let cycle_time = t_second - t_first
let count = 0
let last_rise = t_first
let duty_cycle = vector(200)*0
let cycle_end = vector(200)*0
while last_rise < t_end - 1.5*cycle_time
  meas tran t_fall when v(tap)=$&half fall=1 from=$&last_rise
  meas tran t_next when v(tap)=$&half rise=1 from=$&t_fall
  let duty_cycle[count] = 100*(t_fall-last_rise)/(t_next-last_rise)
  let cycle_end[count] = t_next
  let last_rise = t_next
  let count = count + 1
end

* final duty over the last 20 cycles
let sum = 0
let index = count - 20
while index < count
  let sum = sum + duty_cycle[index]
  let index = index + 1
end
let duty_pct = sum/20
let duty_error_pct = duty_pct - 50
echo "duty_pct = $&duty_pct"
echo "duty_error_pct = $&duty_error_pct"

* time from release to the last cycle more than 0.5% away from the final duty
let settle_ns = 0
let index = count - 1
while index >= 0
  if abs(duty_cycle[index]-duty_pct) > 0.5
    let settle_ns = (cycle_end[index]-t_release)*1e9
    break
  end
  let index = index - 1
end
echo "settle_ns = $&settle_ns"

* receiver duty, control voltage and corrector power over the same cycles
let t_from = cycle_end[count-21]
let t_to = cycle_end[count-1]
meas tran in_rise when v(rx_out)=$&half rise=1 from=$&t_from
meas tran in_fall when v(rx_out)=$&half fall=1 from=$&in_rise
meas tran in_next when v(rx_out)=$&half rise=1 from=$&in_fall
let duty_rx_pct = 100*(in_fall-in_rise)/(in_next-in_rise)
echo "duty_rx_pct = $&duty_rx_pct"
meas tran vctl_v avg v(xdut.vctl) from=$&t_from to=$&t_to
echo "vctl_end = $&vctl_v"
meas tran dcc_supply_a avg i(vdcc) from=$&t_from to=$&t_to
let power_uw = -dcc_supply_a*v(vdd)[0]*1e6
echo "power_uw = $&power_uw"

* duty of ck_in over four cycles from the twelfth of the freeze, where the logic releases the
* detector, and over the last four
* The tap stops two cycles into the freeze, so a corrector that kept integrating would drive
* its control to a rail within a few cycles.
let window_start = vector(3)
let window_start[0] = t_end + 11*cycle_time
let window_start[1] = t_last - 5*cycle_time
let window_start[2] = t_end - 5*cycle_time
let ck_duty = vector(3)
let window = 0
while window < 3
  let from = window_start[window]
  meas tran ck_first when v(ck_in)=$&half rise=1 from=$&from
  let last_rise = ck_first
  let high_time = 0
  let cycles = 0
  while cycles < 4
    meas tran ck_fall when v(ck_in)=$&half fall=1 from=$&last_rise
    meas tran ck_rise when v(ck_in)=$&half rise=1 from=$&ck_fall
    let high_time = high_time + ck_fall - last_rise
    let last_rise = ck_rise
    let cycles = cycles + 1
  end
  let ck_duty[window] = 100*high_time/(last_rise - ck_first)
  let window = window + 1
end
let ck_frozen_pct = ck_duty[0]
let freeze_drift_pct = ck_duty[1] - ck_duty[0]
let freeze_step_pct = ck_duty[0] - ck_duty[2]
echo "freeze_step_pct = $&freeze_step_pct"
echo "ck_frozen_pct = $&ck_frozen_pct"
echo "freeze_drift_pct = $&freeze_drift_pct"
end
.endc
.end
