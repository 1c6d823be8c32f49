Lock window driven by the detector, phase lead growing by a fixed step each cycle
.param start=40p step=6p cycles=17
.param period=1.25n tfirst=1n
.option klu method=trap

* supplies
vdd vdd 0 {vdd}

* bias, 10 uA unit
iref vdd nbias 10u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clocks through the output buffers
* The fast clock runs step short of the period, so at cycle k it leads by start plus k times
* step: the early set takes it as feedback and the late set as reference.
vslow slow_src 0 pulse(0 {vdd} {tfirst+start} 50p 50p {period/2-50p} {period})
vfast fast_src 0 pulse(0 {vdd} {tfirst} 50p 50p {period/2-50p} {period-step})
rref_e slow_src ref_e_in 50
rfb_e fast_src fb_e_in 50
rref_l fast_src ref_l_in 50
rfb_l slow_src fb_l_in 50
xbref_e ref_e_in ref_e vdd 0 out_buffer
xbfb_e fb_e_in fb_e vdd 0 out_buffer
xbref_l ref_l_in ref_l vdd 0 out_buffer
xbfb_l fb_l_in fb_l vdd 0 out_buffer

* detectors, released before the first reference edge
vrelease release_src 0 pwl(0 0 300p 0 350p {vdd})
rrelease release_src release 50
xpfd_e ref_e fb_e release up_e up_n_e dn_e dn_n_e vdd 0 pfd
xpfd_l ref_l fb_l release up_l up_n_l dn_l dn_n_l vdd 0 pfd

* windows under test, cleared between the pulses of every cycle
vclear clear_src 0 pulse(0 {vdd} {tfirst+period/2} 40p 40p 200p {period})
rclear clear_src clear 50
xwin_e up_e dn_e clear early_e late_e stall_e vdd 0 lock_window
xwin_l up_l dn_l clear early_l late_l stall_l vdd 0 lock_window

* held pumps as the detectors' other load
vhigh held 0 {vdd}
vzero zero 0 0
xpump_e up_e up_n_e dn_e dn_n_e held zero nbias vctrl_e vdd 0 charge_pump
xpump_l up_l up_n_l dn_l dn_n_l held zero nbias vctrl_l vdd 0 charge_pump
.ic v(vctrl_e)=0.9 v(vctrl_l)=0.9 v(xpump_e.dummy)=0.9 v(xpump_l.dummy)=0.9

.tran 20p {tfirst+cycles*period} 0 20p

* first cycle whose flag sets, and the lead at that cycle
.meas tran early_at when v(early_e)={vdd/2} rise=1 td={tfirst+period/2+300p}
.meas tran late_at when v(late_l)={vdd/2} rise=1 td={tfirst+period/2+300p}
.meas tran w_early_ps param='1e12*(start+step*floor((early_at-tfirst+period/2)/period))'
.meas tran w_late_ps param='1e12*(start+step*floor((late_at-tfirst+period/2)/period))'

.control
set num_threads=1
.endc
.end
