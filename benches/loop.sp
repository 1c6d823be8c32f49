Closed loop on transistors from a preset band code and control voltage
.param freq_mhz=800 duty_in_pct=50 phase_error_deg=30 vdd=1.8
.param band_start=8 vctrl_start=0.9 cycles=92 after_lock=24 steps=50
.param period={1e-6/freq_mhz} edge=50p vcm=0.9 vswing=0.2
.param high_time={period*duty_in_pct/100}
.option klu method=trap bypass=1 reltol=2e-3 vntol=1e-5 abstol=1e-10

.include $ROOT/circuits/delay_line.sp
.include $ROOT/circuits/monitor.sp
.include $ROOT/circuits/quad_dll.sp

* supply
vdd vdd 0 {vdd}

* forwarded clock, 100 ohm differential source with pad capacitance
vclkp srcp 0 pulse({vcm-vswing} {vcm+vswing} {period/4} {edge} {edge} {high_time-edge} {period})
vclkn srcn 0 pulse({vcm+vswing} {vcm-vswing} {period/4} {edge} {edge} {high_time-edge} {period})
rsrcp srcp clk_p 50
rsrcn srcn clk_n 50
cpadp clk_p 0 30f
cpadn clk_n 0 30f

xdut clk_p clk_n ph0 ph90 ph180 ph270 clk_logic
+ band3 band2 band1 band0 release dcc_hold pump_hold pump_preset window_clear
+ early late stall low high
+ 0 0 0 0 0 0 0 0 0
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ring_div vdd vdd 0 quad_dll

* clock-distribution loads
cload0 ph0 0 50f
cload90 ph90 0 50f
cload180 ph180 0 50f
cload270 ph270 0 50f

* logic straps and reset
vsb3 sb3 0 {vdd*floor(band_start/8)}
vsb2 sb2 0 {vdd*(floor(band_start/4)-2*floor(band_start/8))}
vsb1 sb1 0 {vdd*(floor(band_start/2)-2*floor(band_start/4))}
vsb0 sb0 0 {vdd*(band_start-2*floor(band_start/2))}
vdirect direct 0 {vdd}
* Reset is pulled low after time zero, because Icarus takes no reset that is
* already low at its start.
vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 3n 0 3.05n {vdd})

* control logic in Icarus
aadc [clk_logic rst_n early late stall low high sb3 sb2 sb1 sb0 direct]
+ [d_clk d_rst d_early d_late d_stall d_low d_high d_sb3 d_sb2 d_sb1 d_sb0 d_direct] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
actl [d_clk d_rst d_early d_late d_stall d_low d_high d_sb3 d_sb2 d_sb1 d_sb0 d_direct]
+ [d_b3 d_b2 d_b1 d_b0 d_release d_dcc_hold d_pump_hold d_pump_preset d_clear d_locked d_lost] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dll_ctrl.vvp"] delay=20p
adac [d_b3 d_b2 d_b1 d_b0 d_release d_dcc_hold d_pump_hold d_pump_preset d_clear d_locked d_lost]
+ [band3 band2 band1 band0 release dcc_hold pump_hold pump_preset window_clear locked lock_lost] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p

.ic v(xdut.vctrl)={vctrl_start}
.tran {period/steps} {cycles*period} 0 {period/steps}
.csparam half={vdd/2}
.csparam tail={after_lock*period}
.csparam span={cycles*period}

.control
set num_threads=1
* ngspice cuts trtol to 1 for any XSPICE device, which nearly doubles the time points of
* this deck, so the usual value is restored and the step limit sets the accuracy.
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xdut.ref_buf) v(ph0) v(ph90) v(ph180) v(ph270) v(release) v(locked) v(lock_lost) v(xdut.vctrl) i(vdd)

* run to lock detect, then after_lock cycles more, or to the end without lock
* A resume after a finished run would start the transient again with the co-simulation
* disconnected, so the run resumes only when it stopped at lock. With d_cosim in the deck
* ngspice reports that stop as "Too many iterations without convergence", and the transient
* goes on from the same point.
stop when v(locked) > $&half
run
let stopped = time[length(time)-1]
if stopped < span
  delete all
  let finish = stopped + tail
  if finish < span
    stop when time > $&finish
  end
  resume
end
wrdata waves.txt v(xdut.ref_buf) v(ph0) v(ph90) v(ph180) v(ph270) v(release) v(locked) v(lock_lost) v(xdut.vctrl) i(vdd)
.endc
.end
