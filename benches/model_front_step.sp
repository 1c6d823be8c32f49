Receiver, corrector and line with vctrl held at the lock point, phase error after a step of the source and of vctrl
.param freq_mhz=800 step_deg=30 band=0 vctrl_lock=0.9 vctrl_step=0.02 settle_cycles=80 after_step=28 steps=50
.param period={1e-6/freq_mhz} edge=50p vcm=0.9 vswing=0.2
.param step_delay={period*step_deg/360}
.param switch_at={settle_cycles*period+period/4+0.8*period}
.option klu method=trap

.include ../circuits/delay_line.sp

* supply and the corrector's current reference
vdd vdd 0 {vdd}
iref vdd nbias 10u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* forwarded clock and its copy delayed by the step, switched while both sit low
vonp onp 0 pulse({vcm-vswing} {vcm+vswing} {period/4} {edge} {edge} {period/2-edge} {period})
vonn onn 0 pulse({vcm+vswing} {vcm-vswing} {period/4} {edge} {edge} {period/2-edge} {period})
vlatep latep 0 pulse({vcm-vswing} {vcm+vswing} {period/4+step_delay} {edge} {edge} {period/2-edge} {period})
vlaten laten 0 pulse({vcm+vswing} {vcm-vswing} {period/4+step_delay} {edge} {edge} {period/2-edge} {period})
vselect select 0 pwl(0 0 {switch_at} 0 {switch_at+10p} 1)
bsrcp srcp 0 v = v(onp) + (v(latep) - v(onp))*v(select)
bsrcn srcn 0 v = v(onn) + (v(laten) - v(onn))*v(select)
rsrcp srcp clk_p 50
rsrcn srcn clk_n 50
cpadp clk_p 0 30f
cpadn clk_n 0 30f

* receiver and corrector, released after 5 ns
vhold dcc_hold 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xrx clk_p clk_n rx_out vdd 0 clock_rx
xdcc rx_out ref_buf dcc_hold 0 nbias ck_in vdd 0 dcc

* line at the lock point with vctrl held, so the loop is open
vb3 b3 0 {vdd*floor(band/8)}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vvc vctrl 0 {vctrl_lock}
xlbias vctrl vbn vbp vdd 0 line_bias
xline ck_in t0 t0_n p1 n1 p2 n2 p3 n3 p4 n4 vbn vbp b3 b2 b1 b0 vdd 0 delay_line
xreplica 0 r0 r0_n r1 r1_n r2 r2_n r3 r3_n r4 r4_n vbn vbp b3 b2 b1 b0 vdd 0 delay_line

* buffers and loads as at the top level
xbuf0 p4 ph0 vdd 0 out_buffer
xbuf90 p1 ph90 vdd 0 out_buffer
xbuf180 p2 ph180 vdd 0 out_buffer
xbuf270 p3 ph270 vdd 0 out_buffer
xbufref t0 ref_buf vdd 0 out_buffer
cref ref_buf 0 50f
cload0 ph0 0 50f
cload90 ph90 0 50f
cload180 ph180 0 50f
cload270 ph270 0 50f
xloadt0n t0_n vdd 0 tap_load
xloadn4 n4 vdd 0 tap_load
xloadn1 n1 vdd 0 tap_load
xloadn2 n2 vdd 0 tap_load
xloadn3 n3 vdd 0 tap_load
xdiv ck_in clk_logic vdd 0 tspc_div4
cw_ck ck_in 0 10f
cw_vbn vbn 0 10f
cw_vbp vbp 0 10f
cw_rx rx_out 0 3f

.tran {period/steps} {switch_at+(2*after_step+4)*period} 0 {period/steps}
.csparam switch_at={switch_at}
.csparam period={period}
.csparam half={vdd/2}
.csparam vctrl_after={vctrl_lock+vctrl_step}
.csparam vctrl_at={switch_at+after_step*period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ref_buf) v(ph0)

* source step by the switch, then a step of vctrl at a buffered reference edge, where the pump's
* charge arrives in the loop; 1 and 2 are the saves, 3 and 4 the stops
stop when time > $&vctrl_at
run
let from = vctrl_at - period
meas tran last_ref when v(ref_buf)=$&half rise=1 td=$&from
let at = last_ref + period
delete 3
stop when time > $&at
resume
alter vvc dc = $&vctrl_after
echo "step_at = $&switch_at"
echo "vctrl_step_at = $&at"
delete 4
resume
wrdata front_step.txt v(ref_buf) v(ph0)
.endc
.end
