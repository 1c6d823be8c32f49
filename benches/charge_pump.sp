Charge pump bench, pulsed from the phase-frequency detector as in lock, with the preset

.param period=1.25n tfirst=1n lead=25p preset_time=20n tpreset=500p
.param ta={tfirst+2*period-300p}
.param tb={ta+2*period}
.param topen=300p
.param hold_period=1.6667n held_cycles=2032 gain_step=0.03

.option klu method=trap

* supplies
vdd vdd 0 {vdd}
vdd_pump vdd_pump 0 {vdd}

* bias, 10 uA unit
iref vdd nbias 10u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Two transients run on the same pumps, and DC sources in series with the
* release, the preset and the vctrl holds select what each one drives. In the
* held run every detector sees fb on ref, as in lock, while a source holds
* each vctrl. In the second run the outer detectors are held in reset while
* their pumps preset vctrl from the ends of the range, and the middle pump
* steps: its vctrl is freed and its fb comes early by lead for three cycles
* and late by lead for three, so vctrl falls and climbs by a few mV a cycle as
* in the closed loop near lock.

* clocks through the output buffers
vref ref_src 0 pulse(0 {vdd} {tfirst} 50p 50p {period/2-50p} {period})
vfb_step fb_step_src fb_step_on pwl(0 0
+ {tfirst+0*period+lead} 0 {tfirst+0*period+lead+50p} {vdd} {tfirst+0*period+lead+period/2} {vdd} {tfirst+0*period+lead+period/2+50p} 0
+ {tfirst+1*period-lead} 0 {tfirst+1*period-lead+50p} {vdd} {tfirst+1*period-lead+period/2} {vdd} {tfirst+1*period-lead+period/2+50p} 0
+ {tfirst+2*period-lead} 0 {tfirst+2*period-lead+50p} {vdd} {tfirst+2*period-lead+period/2} {vdd} {tfirst+2*period-lead+period/2+50p} 0
+ {tfirst+3*period-lead} 0 {tfirst+3*period-lead+50p} {vdd} {tfirst+3*period-lead+period/2} {vdd} {tfirst+3*period-lead+period/2+50p} 0
+ {tfirst+4*period+lead} 0 {tfirst+4*period+lead+50p} {vdd} {tfirst+4*period+lead+period/2} {vdd} {tfirst+4*period+lead+period/2+50p} 0
+ {tfirst+5*period+lead} 0 {tfirst+5*period+lead+50p} {vdd} {tfirst+5*period+lead+period/2} {vdd} {tfirst+5*period+lead+period/2+50p} 0
+ {tfirst+6*period+lead} 0 {tfirst+6*period+lead+50p} {vdd} {tfirst+6*period+lead+period/2} {vdd} {tfirst+6*period+lead+period/2+50p} 0
+ {tfirst+7*period-lead} 0 {tfirst+7*period-lead+50p} {vdd} {tfirst+7*period-lead+period/2} {vdd} {tfirst+7*period-lead+period/2+50p} 0)
vfb_step_on fb_step_on 0 pulse(0 {vdd} {tfirst+8*period} 50p 50p {period/2-50p} {period})
rref ref_src ref_in 50
rfb ref_src fb_in 50
rstep fb_step_src fb_step_in 50
xbref_lo ref_in ref_lo vdd 0 out_buffer
xbfb_lo fb_in fb_lo vdd 0 out_buffer
xbref_mid ref_in ref_mid vdd 0 out_buffer
xbfb_mid fb_mid_in fb_mid vdd 0 out_buffer
xbref_hi ref_in ref_hi vdd 0 out_buffer
xbfb_hi fb_in fb_hi vdd 0 out_buffer
rfb_mid_held fb_in fb_mid_in 1m
rfb_mid_step fb_step_in fb_mid_in 1g
cref_lo ref_lo 0 50f
cfb_lo fb_lo 0 50f
cref_mid ref_mid 0 50f
cfb_mid fb_mid 0 50f
cref_hi ref_hi 0 50f
cfb_hi fb_hi 0 50f

* detectors
vrelease release_src 0 pwl(0 0 300p 0 350p {vdd})
vrelease_outer_off release_outer_gated release_src 0
rrelease release_src release 50
rrelease_outer release_outer_gated release_outer 50
xpfd_lo ref_lo fb_lo release_outer up_lo up_n_lo dn_lo dn_n_lo vdd 0 pfd
xpfd_mid ref_mid fb_mid release up_mid up_n_mid dn_mid dn_n_mid vdd 0 pfd
xpfd_hi ref_hi fb_hi release_outer up_hi up_n_hi dn_hi dn_n_hi vdd 0 pfd

* logic levels
vpreset preset_src 0 pwl(0 0 {tpreset} 0 {tpreset+50p} {vdd} {tpreset+preset_time} {vdd} {tpreset+preset_time+50p} 0)
vpreset_off preset_gated preset_src -2
rpreset preset_gated preset 50
vzero zero 0 0
vlow low_src 0 0
vhigh high_src 0 {vdd}
rlow low_src idle 50
rhigh high_src idle_n 50

* pumps at 0.6, 0.9 and 1.2 V, the outer two also preset
xpump_lo up_lo up_n_lo dn_lo dn_n_lo zero preset nbias vctrl_lo vdd 0 charge_pump
xpump_mid up_mid up_n_mid dn_mid dn_n_mid zero zero nbias vctrl_mid vdd_pump 0 charge_pump
xpump_hi up_hi up_n_hi dn_hi dn_n_hi zero preset nbias vctrl_hi vdd 0 charge_pump

* vctrl holds, opened after the operating point where a run frees vctrl
.model hold_switch sw vt={vdd/2} vh=0 ron=10 roff=1e12
vopen open_src 0 pwl(0 {vdd} {topen} {vdd} {topen+50p} 0)
vopen_outer open_outer open_src {vdd}
vopen_mid open_mid open_src {vdd}
vheld_lo held_lo 0 0.6
vheld_mid held_mid 0 0.9
vheld_hi held_hi 0 1.2
shold_lo vctrl_lo held_lo open_outer 0 hold_switch
shold_mid vctrl_mid held_mid open_mid 0 hold_switch
shold_hi vctrl_hi held_hi open_outer 0 hold_switch

* dn current alone onto vctrl held at 0.9 V, for one current's charge
xpump_dn idle idle_n idle_n idle zero zero nbias vctrl_dn vdd 0 charge_pump
vlevel vctrl_dn 0 0.9

* next stages
xlock_lo up_lo dn_lo zero early_lo late_lo stall_lo vdd 0 lock_window
xlock_mid up_mid dn_mid zero early_mid late_mid stall_mid vdd 0 lock_window
xlock_hi up_hi dn_hi zero early_hi late_hi stall_hi vdd 0 lock_window
xline_lo vctrl_lo vbn_lo vbp_lo vdd 0 line_bias
xline_mid vctrl_mid vbn_mid vbp_mid vdd 0 line_bias
xline_hi vctrl_hi vbn_hi vbp_hi vdd 0 line_bias
xwindow_lo vctrl_lo nbias low_lo high_lo vdd 0 vctrl_window
xwindow_mid vctrl_mid nbias low_mid high_mid vdd 0 vctrl_window
xwindow_hi vctrl_hi nbias low_hi high_hi vdd 0 vctrl_window

* Held pump at the lock point of 600 MHz, as through a monitor measurement,
* with the line that gives the delay gain there. The monitor holds the pump
* through two trim states of a clear cycle, 250 window cycles and three read
* cycles each, 508 logic cycles or held_cycles clock cycles.
vheld_set held_set 0 dc 0.9 ac 1
xpump_held idle idle_n idle idle_n idle_n zero nbias held_set vdd 0 charge_pump
xline_held held_set vbn_held vbp_held vdd 0 line_bias
xwindow_held held_set nbias low_held high_held vdd 0 vctrl_window
cw_held held_set 0 5f

* main line, its clock idle until the lock point is searched
.include $ROOT/circuits/delay_line.sp
vdd_line vdd_line 0 {vdd}
vlb3 lb3 0 0
vlb2 lb2 0 0
vlb1 lb1 0 0
vlb0 lb0 0 0
vline_vc vctrl_line 0 0.9
vline_clk line_src 0 pulse(0 {vdd} 1 40p 40p {hold_period/2-40p} {hold_period})
xld1p line_b line_src vdd_line vdd_line sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld1n line_b line_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld2p line_in line_b vdd_line vdd_line sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xld2n line_in line_b 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xline_bias vctrl_line vbn_line vbp_line vdd_line 0 line_bias
xline line_in lt0 lt0_n lp1 ln1 lp2 ln2 lp3 ln3 lp4 ln4 vbn_line vbp_line lb3 lb2 lb1 lb0 vdd_line 0 delay_line
xlo_t0 lt0 lo_t0 vdd_line 0 out_buffer
xlo_p1 lp1 lo_p1 vdd_line 0 out_buffer
xlo_p2 lp2 lo_p2 vdd_line 0 out_buffer
xlo_p3 lp3 lo_p3 vdd_line 0 out_buffer
xlo_p4 lp4 lo_p4 vdd_line 0 out_buffer
xlo_n4 ln4 lo_n4 vdd_line 0 out_buffer
xll_t0n lt0_n vdd_line 0 tap_load
xll_n1 ln1 vdd_line 0 tap_load
xll_n2 ln2 vdd_line 0 tap_load
xll_n3 ln3 vdd_line 0 tap_load
cll_t0 lo_t0 0 50f
cll_p1 lo_p1 0 50f
cll_p2 lo_p2 0 50f
cll_p3 lo_p3 0 50f
cll_p4 lo_p4 0 50f
cll_n4 lo_n4 0 50f

.csparam ta={ta}
.csparam tb={tb}
.csparam tfirst={tfirst}
.csparam period={period}
.csparam tend={tpreset+preset_time}
.csparam tstop={tpreset+preset_time+200p}
.csparam half={vdd/2}
.csparam vdd={vdd}
.csparam hold_period={hold_period}
.csparam held_cycles={held_cycles}
.csparam gain_step={gain_step}

.control
set num_threads=1

* held run
* At 5 ps a step the net charge came within 0.1% of one pulse of its value at
* 1 and 2 ps (tt, 0.6 V), and at 10 ps it moved by 2%.
tran 5p $&tb 0 5p
meas tran width_up_lo trig v(up_lo) val=$&half rise=1 td=$&ta targ v(up_lo) val=$&half fall=1 td=$&ta
meas tran width_dn_lo trig v(dn_lo) val=$&half rise=1 td=$&ta targ v(dn_lo) val=$&half fall=1 td=$&ta
meas tran width_up_mid trig v(up_mid) val=$&half rise=1 td=$&ta targ v(up_mid) val=$&half fall=1 td=$&ta
meas tran width_dn_mid trig v(dn_mid) val=$&half rise=1 td=$&ta targ v(dn_mid) val=$&half fall=1 td=$&ta
meas tran width_up_hi trig v(up_hi) val=$&half rise=1 td=$&ta targ v(up_hi) val=$&half fall=1 td=$&ta
meas tran width_dn_hi trig v(dn_hi) val=$&half rise=1 td=$&ta targ v(dn_hi) val=$&half fall=1 td=$&ta
meas tran charge_lo integ i(vheld_lo) from=$&ta to=$&tb
meas tran charge_mid integ i(vheld_mid) from=$&ta to=$&tb
meas tran charge_hi integ i(vheld_hi) from=$&ta to=$&tb
meas tran pump_current avg i(vdd_pump) from=$&ta to=$&tb
meas tran current_dn avg i(vlevel) from=$&ta to=$&tb
let current = abs(current_dn)
let current_ua = current*1e6

* The share times the minimum pulse is the static phase error that the loop
* would need to cancel the net charge.
let net_charge_lo_pct = 100*charge_lo/2/(current*(width_up_lo+width_dn_lo)/2)
let net_charge_mid_pct = 100*charge_mid/2/(current*(width_up_mid+width_dn_mid)/2)
let net_charge_hi_pct = 100*charge_hi/2/(current*(width_up_hi+width_dn_hi)/2)
let net_charge_mid_fc = charge_mid/2*1e15
let both_up_width_ps = width_up_mid*1e12
let both_dn_width_ps = width_dn_mid*1e12
let pump_power_mw = -pump_current*2*half*1e3
echo "net_charge_lo_pct = $&net_charge_lo_pct"
echo "net_charge_mid_pct = $&net_charge_mid_pct"
echo "net_charge_hi_pct = $&net_charge_hi_pct"
echo "net_charge_mid_fc = $&net_charge_mid_fc"
echo "current_ua = $&current_ua"
echo "both_up_width_ps = $&both_up_width_ps"
echo "both_dn_width_ps = $&both_dn_width_ps"
echo "pump_power_mw = $&pump_power_mw"

* stepping and preset run
alter vopen_mid dc = 0
alter rfb_mid_held = 1e9
alter rfb_mid_step = 1e-3
alter vrelease_outer_off dc = -2
alter vpreset_off dc = 0
alter vopen_outer dc = 0
alter vheld_lo dc = 0.5
alter vheld_hi dc = 1.3
tran 20p $&tstop 0 20p
meas tran preset_from_low find v(vctrl_lo) at=$&tend
meas tran preset_from_high find v(vctrl_hi) at=$&tend
let preset_v = preset_from_low
let preset_spread_mv = abs(preset_from_high-preset_from_low)*1e3
echo "preset_v = $&preset_v"
echo "preset_spread_mv = $&preset_spread_mv"

* dummy node against vctrl where each reference edge starts a turn of the
* switches, and at its worst
let departure = v(xpump_mid.dummy)-v(vctrl_mid)
let after = time ge tfirst+period
let dummy_peak_mv = 1e3*vecmax(abs(departure)*after)
let dummy_turn_mv = 0
let vctrl_step_mv = 0
let cycle = 1
let last = 0
while cycle lt 8
  let at_edge = tfirst+cycle*period
  meas tran dummy_at find v(xpump_mid.dummy) at=$&at_edge
  meas tran vctrl_at find v(vctrl_mid) at=$&at_edge
  let here = 1e3*abs(dummy_at-vctrl_at)
  if here gt dummy_turn_mv
    let dummy_turn_mv = here
  end
  if cycle gt 1
    let moved = 1e3*abs(vctrl_at-last)
    if moved gt vctrl_step_mv
      let vctrl_step_mv = moved
    end
  end
  let last = vctrl_at
  let cycle = cycle+1
end
echo "dummy_turn_mv = $&dummy_turn_mv"
echo "dummy_peak_mv = $&dummy_peak_mv"
echo "vctrl_step_mv = $&vctrl_step_mv"

* held vctrl: window thresholds, then the band and vctrl at which the line
* holds one period, as the band search from band 0 finds them
alter @vref[pulse] = [ 0 0 1 50p 50p 1n 2n ]
alter @vfb_step_on[pulse] = [ 0 0 1 50p 50p 1n 2n ]
alter vpreset_off dc = -2

* Values that outlive a run are made in the constant plot, which destroy
* leaves in place.
destroy all
let v_low = 0
let v_high = 0
let low_up = 0
let high_up = 0
let stage = 0
let band_low = 0
let band_high = 15
let code = 15
let level = 0
let delay_low = 0
let delay_high = 0
let volts_low = 0
let volts_high = 0
let kept = 0
let trials = 0
let lock_vctrl = 0
let delay_below = 0
let delay_above = 0
let hold_leak_pa = 0
let hold_cap_pf = 0
let edge = 40e-12
let width = hold_period/2-edge
let start = hold_period/2
alter @vline_clk[pulse] = [ 0 $&vdd $&start $&edge $&edge $&width $&hold_period ]
let step = hold_period/50
let settle = 6*hold_period
let finish = settle+1.6*hold_period

dc vheld_set 0.4 1.4 0.005
meas dc low_rising find v(held_set) when v(low_held)=$&half fall=1
meas dc high_rising find v(held_set) when v(high_held)=$&half rise=1
let low_up = low_rising
let high_up = high_rising
dc vheld_set 1.4 0.4 -0.005
meas dc low_falling find v(held_set) when v(low_held)=$&half rise=1
meas dc high_falling find v(held_set) when v(high_held)=$&half fall=1
let v_low = (low_up+low_falling)/2
let v_high = (high_up+high_falling)/2
let level = v_low
let volts_low = v_low
let volts_high = v_high

* Stage 0 searches the band at v_low from the top code down by halves, stage
* 1 takes the lock band at v_high, stage 2 searches vctrl by regula falsi
* (Illinois), and stages 3 and 4 take the delay either side of the lock point.
while stage < 5
  destroy all
  let bit3 = vdd*(floor(code/8)-2*floor(code/16))
  let bit2 = vdd*(floor(code/4)-2*floor(code/8))
  let bit1 = vdd*(floor(code/2)-2*floor(code/4))
  let bit0 = vdd*(code-2*floor(code/2))
  alter vlb3 dc = $&bit3
  alter vlb2 dc = $&bit2
  alter vlb1 dc = $&bit1
  alter vlb0 dc = $&bit0
  alter vline_vc dc = $&level
  tran $&step $&finish 0 $&step
  let trials = trials+1

  * A tap that never crosses mid-supply is slower than half a period, so
  * the line is longer than the period there.
  let swing = 1
  foreach tap lt0 lp1 lp2 lp3 lp4
    meas tran top max v($tap) from=$&settle to=$&finish
    meas tran bottom min v($tap) from=$&settle to=$&finish
    if top < half+0.2
      let swing = 0
    end
    if bottom > half-0.2
      let swing = 0
    end
  end
  let delay = 2*hold_period
  if swing > 0
    meas tran t0_rise when v(lt0)=$&half rise=1 td=$&settle
    meas tran p1_rise when v(lp1)=$&half rise=1 td=$&settle
    meas tran p2_rise when v(lp2)=$&half rise=1 td=$&settle
    meas tran p3_rise when v(lp3)=$&half rise=1 td=$&settle
    meas tran p4_rise when v(lp4)=$&half rise=1 td=$&settle
    let spacing = vector(4)
    let spacing[0] = p1_rise-t0_rise
    let spacing[1] = p2_rise-p1_rise
    let spacing[2] = p3_rise-p2_rise
    let spacing[3] = p4_rise-p3_rise
    let delay = 0
    let tap = 0
    while tap < 4
      if spacing[tap] < 0
        let spacing[tap] = spacing[tap]+hold_period
      end
      let delay = delay+spacing[tap]
      let tap = tap+1
    end
  end
  let miss = delay-hold_period
  let next = stage

  if stage = 4
    let delay_above = delay
    let next = 5
  end
  if stage = 3
    let delay_below = delay
    let level = lock_vctrl+gain_step
    let next = 4
  end
  if stage = 2
    if miss > 0
      let volts_low = level
      let delay_low = miss
      if kept = 1
        let delay_high = delay_high/2
      end
      let kept = 1
    else
      let volts_high = level
      let delay_high = miss
      if kept = 2
        let delay_low = delay_low/2
      end
      let kept = 2
    end
    let done = 0
    if abs(miss) < 1e-12
      let done = 1
    end
    if trials > 16
      let done = 1
    end
    if done = 1
      let lock_vctrl = level
      let level = lock_vctrl-gain_step
      let next = 3
    else
      let level = volts_low+(volts_high-volts_low)*delay_low/(delay_low-delay_high)
    end
  end
  if stage = 1
    let delay_high = miss
    if miss > 0
      echo "note: the lock band is longer than the period at the window's high threshold"
      let lock_vctrl = v_high
      let level = lock_vctrl-gain_step
      let next = 3
    else
      let level = volts_low+(volts_high-volts_low)*delay_low/(delay_low-delay_high)
      let next = 2
    end
  end
  if stage = 0
    * band_high always holds a band whose delay at v_low reaches the period
    if miss < 0
      let band_low = code+1
    else
      let band_high = code
      let delay_low = miss
    end
    if band_low < band_high
      let code = floor((band_low+band_high)/2)
    else
      let code = band_high
      let level = v_high
      let next = 1
    end
    if trials = 1
      if miss < 0
        echo "note: no band reaches the period at the window's low threshold"
        let next = 5
      end
    end
  end
  let stage = next
end
let hold_lock_band = code
let hold_gain_ps_per_v = 1e12*(delay_below-delay_above)/(2*gain_step)
let hold_trials = trials

* leakage into the held vctrl at the lock point, and its capacitance from the
* charging current of a 10 MHz test voltage
alter vheld_set dc = $&lock_vctrl
op
let hold_leak_pa = 1e12*i(vheld_set)
ac lin 1 10meg 10meg
let hold_cap_pf = 1e12*abs(imag(i(vheld_set)))/(2*pi*10e6)
destroy all
let held_ns = 1e9*held_cycles*hold_period
let hold_vctrl_drift_mv = 1e3*hold_leak_pa*1e-12*held_ns*1e-9/(hold_cap_pf*1e-12)
let hold_drift_ps = abs(hold_vctrl_drift_mv*1e-3*hold_gain_ps_per_v)
echo "hold_v_low = $&v_low"
echo "hold_v_high = $&v_high"
echo "hold_lock_band = $&hold_lock_band"
echo "hold_lock_vctrl = $&lock_vctrl"
echo "hold_line_runs = $&hold_trials"
echo "hold_gain_ps_per_v = $&hold_gain_ps_per_v"
echo "hold_leak_pa = $&hold_leak_pa"
echo "hold_cap_pf = $&hold_cap_pf"
echo "hold_window_ns = $&held_ns"
echo "hold_vctrl_drift_mv = $&hold_vctrl_drift_mv"
echo "hold_drift_ps = $&hold_drift_ps"

.endc

.end
