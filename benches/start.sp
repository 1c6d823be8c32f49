Whole IP from reset to the detector's release, logic in Icarus
.param freq_mhz=600 duty_in_pct=40 vdd=1.8
.param band_start=0 direct=1 cycles=150 steps=50
.param period={1e-6/freq_mhz} edge=50p vcm=0.9 vswing=0.2
.param high_time={period*duty_in_pct/100}
* Device bypass stays off, as in the loop deck, where it let the corrector's frozen control drift
* by 16 mV in 60 cycles at ss. More direct Newton iterations keep the operating point out of the
* long gmin stepping that the loop deck met without bypass.
.option klu method=trap bypass=0 reltol=2e-3 vntol=1e-5 abstol=1e-10 itl1=1000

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
+ band3 band2 band1 band0 release dcc_hold dcc_freeze pump_hold pump_preset window_clear
+ early late stall low high
+ mon_meas mon_ring mon_trim c5 c4 c3 c2 c1 c0 mon_clear
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ring_div vdd vdd 0 quad_dll

* clock-distribution loads
cload0 ph0 0 50f
cload90 ph90 0 50f
cload180 ph180 0 50f
cload270 ph270 0 50f

* logic reset
* Reset is pulled low after time zero, because Icarus takes no reset that is
* already low at its start.
vrst rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 3n 0 3.05n {vdd})

* control logic in Icarus, started directly at band_start
* vctrl is set by the pump's own preset during the bias wait, as in the product.
.include $ROOT/benches/dll_ctrl_cosim.sp

.tran {period/steps} {cycles*period} 0 {period/steps}
.csparam half={vdd/2}
.csparam period={period}

.control
set num_threads=1
* ngspice cuts trtol to 1 for any XSPICE device, so the usual value is restored.
set xtrtol=7
save v(rst_n) v(dcc_hold) v(release) v(clk_logic) v(xdut.ck_in) v(xdut.vctrl) v(ph0)

* run to the release only
* With d_cosim in the deck ngspice reports the stop as "Too many iterations without
* convergence". dcc_hold is low until the logic's reset reaches it, so its fall is watched
* only from 5 ns.
stop when v(release) > $&half
run

meas tran reset_end when v(rst_n)=$&half rise=1
meas tran corrector_start when v(dcc_hold)=$&half fall=1 td=5n
meas tran release_at when v(release)=$&half rise=1
let corrector_start_ns = 1e9*(corrector_start - reset_end)
let release_ns = 1e9*(release_at - reset_end)
let release_cycles = (release_at - reset_end)/period
echo "corrector_start_ns = $&corrector_start_ns"
echo "release_ns = $&release_ns"
echo "release_cycles = $&release_cycles"

* divider and preset at the release
let from = release_at - 12*period
meas tran logic_one when v(clk_logic)=$&half rise=1 td=$&from
meas tran logic_two when v(clk_logic)=$&half rise=2 td=$&from
let divide_ratio = (logic_two - logic_one)/period
echo "divide_ratio = $&divide_ratio"
meas tran vctrl_release find v(xdut.vctrl) at=$&release_at
echo "vctrl_release_v = $&vctrl_release"

* ck_in over the last four cycles before the release
let from = release_at - 4*period
meas tran ck_high avg v(xdut.ck_in) from=$&from to=$&release_at
let ck_duty_pct = 100*ck_high/(2*half)
echo "ck_duty_pct = $&ck_duty_pct"
.endc
.end
