Charge pump driven by the detector near lock, at a list of control voltages
.param freq_mhz=800 lead=100p
.param period={1e-6/freq_mhz} tfirst=1n topen=2.3n
.param ta={tfirst+3*period-300p}
.param tb={ta+4*period}
.option klu method=trap

* supplies
vdd vdd 0 {vdd}

* bias, 10 uA unit
iref vdd nbias 10u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clocks through the output buffers
* The up set sees fb late by lead, and the dn set sees ref late by lead.
vearly early_src 0 pulse(0 {vdd} {tfirst} 50p 50p {period/2-50p} {period})
vlate late_src 0 pulse(0 {vdd} {tfirst+lead} 50p 50p {period/2-50p} {period})
rref_u early_src ref_u_in 50
rfb_u late_src fb_u_in 50
rref_d late_src ref_d_in 50
rfb_d early_src fb_d_in 50
xbref_u ref_u_in ref_u vdd 0 out_buffer
xbfb_u fb_u_in fb_u vdd 0 out_buffer
xbref_d ref_d_in ref_d vdd 0 out_buffer
xbfb_d fb_d_in fb_d vdd 0 out_buffer

* detectors, released before the first reference edge
vrelease release_src 0 pwl(0 0 300p 0 350p {vdd})
rrelease release_src release 50
xpfd_u ref_u fb_u release up_u up_n_u dn_u dn_n_u vdd 0 pfd
xpfd_d ref_d fb_d release up_d up_n_d dn_d dn_n_d vdd 0 pfd

* pumps, each loaded by the window comparators and the line bias as at the top level
vzero zero 0 0
vhigh high 0 {vdd}
xpump_u up_u up_n_u dn_u dn_n_u zero zero nbias vctrl_u vdd 0 charge_pump
xpump_d up_d up_n_d dn_d dn_n_d zero zero nbias vctrl_d vdd 0 charge_pump
xwin_u vctrl_u nbias low_u high_u vdd 0 vctrl_window
xwin_d vctrl_d nbias low_d high_d vdd 0 vctrl_window
xlb_u vctrl_u vbn_u vbp_u vdd 0 line_bias
xlb_d vctrl_d vbn_d vbp_d vdd 0 line_bias
xlock_u up_u dn_u zero early_u late_u stall_u vdd 0 lock_window
xlock_d up_d dn_d zero early_d late_d stall_d vdd 0 lock_window

* loop capacitance: a held pump takes 10 uA for 2 ns
xpump_c zero high zero high high zero nbias vctrl_c vdd 0 charge_pump
xwin_c vctrl_c nbias low_c high_c vdd 0 vctrl_window
xlb_c vctrl_c vbn_c vbp_c vdd 0 line_bias
iprobe 0 vctrl_c pulse(0 10u {ta+100p} 10p 10p 2n 1)

* start each control voltage from a source, then let it go before the pulses count
vinit init 0 0.9
vopen open 0 pwl(0 {vdd} {topen} {vdd} {topen+50p} 0)
.model release_switch sw vt={vdd/2} vh=0 ron=10 roff=1e12
sinit_u vctrl_u init open 0 release_switch
sinit_d vctrl_d init open 0 release_switch
sinit_c vctrl_c init open 0 release_switch

.tran 10p {tb+100p} 0 10p
.csparam vdd={vdd}
.csparam period={period}
.csparam lead={lead}
.csparam edge=50p
.csparam width={period/2-50p}
.csparam half={vdd/2}
.csparam ta={ta}
.csparam tb={tb}
.csparam tfirst={tfirst}
.csparam finish={tb+100p}

.control
set num_threads=1
* The points are a list rather than parameters, so that the circuit is expanded once and
* each point only alters its sources.
let index = 0
foreach level 0.9
  destroy all
  alter vinit dc = $level
  tran 10p $&finish 0 10p

  meas tran cap_start find v(vctrl_c) at=$&ta
  meas tran cap_end find v(vctrl_c) at=$&tb
  meas tran up_start find v(vctrl_u) at=$&ta
  meas tran up_end find v(vctrl_u) at=$&tb
  meas tran dn_start find v(vctrl_d) at=$&ta
  meas tran dn_end find v(vctrl_d) at=$&tb
  meas tran w_up_u trig v(up_u) val=$&half rise=1 td=$&ta targ v(up_u) val=$&half fall=1 td=$&ta
  meas tran w_dn_u trig v(dn_u) val=$&half rise=1 td=$&ta targ v(dn_u) val=$&half fall=1 td=$&ta
  meas tran w_up_d trig v(up_d) val=$&half rise=1 td=$&ta targ v(up_d) val=$&half fall=1 td=$&ta
  meas tran w_dn_d trig v(dn_d) val=$&half rise=1 td=$&ta targ v(dn_d) val=$&half fall=1 td=$&ta
  meas tran drel trig v(ref_u) val=$&half rise=1 targ v(xpfd_u.rst) val=$&half fall=1

  let loop_cap_pf = 1e12*10e-6*2.01e-9/(cap_end - cap_start)
  let step_up_mv = 1e3*(up_end - up_start)/4
  let step_dn_mv = 1e3*(dn_end - dn_start)/4
  let up_up_ps = 1e12*w_up_u
  let up_dn_ps = 1e12*w_dn_u
  let dn_up_ps = 1e12*w_up_d
  let dn_dn_ps = 1e12*w_dn_d
  let release_ps = 1e12*drel
  echo "point = $&index vctrl = $level loop_cap_pf = $&loop_cap_pf release_ps = $&release_ps"
  echo "point = $&index step_up_mv = $&step_up_mv up_up_ps = $&up_up_ps up_dn_ps = $&up_dn_ps"
  echo "point = $&index step_dn_mv = $&step_dn_mv dn_up_ps = $&dn_up_ps dn_dn_ps = $&dn_dn_ps"

  * small leads as near lock, where the detector and pump give more charge per ps than at 100 ps
  foreach small 20 5
    destroy all
    let shifted = tfirst + $small*1e-12
    alter @vlate[pulse] = [ 0 $&vdd $&shifted $&edge $&edge $&width $&period ]
    tran 10p $&finish 0 10p
    meas tran up_start find v(vctrl_u) at=$&ta
    meas tran up_end find v(vctrl_u) at=$&tb
    meas tran dn_start find v(vctrl_d) at=$&ta
    meas tran dn_end find v(vctrl_d) at=$&tb
    let step_up_mv = 1e3*(up_end - up_start)/4
    let step_dn_mv = 1e3*(dn_end - dn_start)/4
    echo "lead_point = $&index lead_ps = $small step_up_mv = $&step_up_mv step_dn_mv = $&step_dn_mv"
  end
  destroy all
  let shifted = tfirst + lead
  alter @vlate[pulse] = [ 0 $&vdd $&shifted $&edge $&edge $&width $&period ]
  let index = index + 1
end
.endc
.end
