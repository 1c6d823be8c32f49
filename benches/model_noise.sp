Noise of the starving currents, the line bias, the pump and an output buffer at a list of control voltages
.param sense=1k
* KLU breaks .noise, so this deck keeps the default solver.
.option klu=0

.include ../circuits/delay_line.sp

* supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vhigh high 0 {vdd}
vzero zero 0 0

* control voltage, the noise input that the figures are referred to
vvc vctrl 0 dc 0.9 ac 1
xbias vctrl vbn vbp vdd 0 line_bias

* main and replica lines as the bias load, input held low
xmain zero t0 t0_n p1 n1 p2 n2 p3 n3 p4 n4 vbn vbp zero zero zero zero vdd 0 delay_line
xreplica zero r0 r0_n r1 r1_n r2 r2_n r3 r3_n r4 r4_n vbn vbp zero zero zero zero vdd 0 delay_line

* starving current samples
* Each stage has its input high, as on a rising edge of p4, and one starved node held at
* mid-supply by a noiseless sense resistor, so the node's noise voltage over the resistor is
* the noise of the current that charges it. Two samples of each give the share common to all
* stages (the bias) from their difference.
xdn1 high zero dn1_p dn1_n vbn vbp zero zero zero zero vdd 0 delay_stage
xdn2 high zero dn2_p dn2_n vbn vbp zero zero zero zero vdd 0 delay_stage
xup1 high zero up1_p up1_n vbn vbp zero zero zero zero vdd 0 delay_stage
xup2 high zero up2_p up2_n vbn vbp zero zero zero zero vdd 0 delay_stage
rdn1 xdn1.y_p mid {sense} noisy=0
rdn2 xdn2.y_p mid {sense} noisy=0
rup1 up1_p mid {sense} noisy=0
rup2 up2_p mid {sense} noisy=0

* output buffer samples, one node of a rising output edge each
xbuf1 high b1_out vdd 0 out_buffer
xbuf2 high b2_out vdd 0 out_buffer
xbuf3 high b3_out vdd 0 out_buffer
xbuf4 high b4_out vdd 0 out_buffer
rbuf1 xbuf1.a1 mid {sense} noisy=0
rbuf2 xbuf2.a2 mid {sense} noisy=0
rbuf3 xbuf3.a3 mid {sense} noisy=0
rbuf4 b4_out mid {sense} noisy=0
cbuf1 b1_out 0 50f
cbuf2 b2_out 0 50f
cbuf3 b3_out 0 50f
cbuf4 b4_out 0 50f

* pump with both currents on, as in the minimum pulse at lock, its output sensed at vctrl
iref vdd nbias 10u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vlock lock 0 0.9
xpump high zero high zero zero zero nbias pump_out vdd 0 charge_pump
rpump pump_out lock {sense} noisy=0

.csparam sense={sense}
.csparam half={vdd/2}

.control
set num_threads=1
* The points are a list rather than parameters, so that the circuit is expanded once and
* each point only alters its sources.
let index = 0
foreach level 0.9
  alter vvc dc = $level
  alter vlock dc = $level
  op
  let i_dn = (half - v(xdn1.y_p))/sense
  let i_up = (v(up1_p) - half)/sense
  let i_buf1 = (half - v(xbuf1.a1))/sense
  let i_buf2 = (v(xbuf2.a2) - half)/sense
  let i_buf3 = (half - v(xbuf3.a3))/sense
  let i_buf4 = (v(b4_out) - half)/sense
  let i_pump = (v(pump_out) - $level)/sense
  echo "point = $&index vctrl = $level i_dn = $&i_dn i_up = $&i_up i_pump = $&i_pump"
  echo "point = $&index i_buf1 = $&i_buf1 i_buf2 = $&i_buf2 i_buf3 = $&i_buf3 i_buf4 = $&i_buf4"
  destroy all

  set kinds = ( dn_total dn_diff up_total up_diff buf1 buf2 buf3 buf4 pump )
  set outputs = ( "v(xdn1.y_p)" "v(xdn1.y_p,xdn2.y_p)" "v(up1_p)" "v(up1_p,up2_p)" "v(xbuf1.a1)" "v(xbuf2.a2)" "v(xbuf3.a3)" "v(b4_out)" "v(pump_out)" )
  let kind = 1
  while kind le 9
    noise $outputs[$&kind] vvc dec 5 1e4 1e10
    setplot previous
    let count = length(frequency)
    let row = 0
    while row < count
      let at = frequency[row]
      let density = onoise_spectrum[row]
      echo "spectrum = $&index kind = $kinds[$&kind] freq = $&at density = $&density"
      let row = row + 1
    end
    destroy all
    let kind = kind + 1
  end
  let index = index + 1
end
.endc
.end
