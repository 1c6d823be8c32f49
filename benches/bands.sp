Main delay line with its loads, one transient for each band code, control voltage and clock period
.option klu method=trap

* supplies
vline vdd_line 0 {vdd}
vbuf vdd_buf 0 {vdd}

* band code, clock and control voltage
* The bench script sets these before each transient with alter.
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vclk src 0 pwl(0 0 1n 0)
vvc vctrl 0 0.9

* clock driver with a real edge
xd1p ckb src vdd_buf vdd_buf sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n ckb src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p ck_in ckb vdd_buf vdd_buf sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd2n ck_in ckb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* line under test
.include ../circuits/delay_line.sp
xbias vctrl vbn vbp vdd_line 0 line_bias
xline ck_in t0 t0_n p1 n1 p2 n2 p3 n3 p4 n4 vbn vbp b3 b2 b1 b0 vdd_line 0 delay_line

* tap loads
* Every tap carries tap_load, the input stage of out_buffer. The whole buffers with their 50 fF
* loads gave the same delays within 0.2% and took more than half of the run time.
xl_t0 t0 vdd_buf 0 tap_load
xl_t0n t0_n vdd_buf 0 tap_load
xl_p1 p1 vdd_buf 0 tap_load
xl_n1 n1 vdd_buf 0 tap_load
xl_p2 p2 vdd_buf 0 tap_load
xl_n2 n2 vdd_buf 0 tap_load
xl_p3 p3 vdd_buf 0 tap_load
xl_n3 n3 vdd_buf 0 tap_load
xl_p4 p4 vdd_buf 0 tap_load
xl_n4 n4 vdd_buf 0 tap_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
.endc
.end
