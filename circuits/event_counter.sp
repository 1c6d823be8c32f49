* Ten-bit ripple event counter of static flip-flops with an asynchronous clear
* Static latches hold the count through a long read after the window, where a dynamic counter would leak.

* one toggling bit, master-slave with transmission gates, advancing on the rising edge of ck
* clear forces the master high and the slave low, so a bit whose ck sits high during clear still leaves it at zero
.subckt counter_bit ck q qb clear clear_n vdd vss

* local clock complement
xckp ck_n ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckn ck_n ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master, transparent while ck is low
xtm_n m ck_n qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtm_p m ck qb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg_pa ms m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg_pb ms clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pull-down at twice the width, so that it overrides the slave when the slave opens
xmg_na ms m mx vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmg_nb mx clear_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* long channel: the forward path must win through the feedback gate while the clocks overlap
xmf_p mf ms vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf_n mf ms vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xth_n m ck mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xth_p m ck_n mf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, transparent while ck is high
xts_n s ck ms vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xts_p s ck_n ms vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg_pa sx s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsg_pb q clear sx vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsg_na q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsg_nb q clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel for the same reason
xsf_p sf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsf_n sf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xth2_n s ck_n sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xth2_p s ck sf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* toggle feedback and next clock
xqp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
cw_ckn ck_n vss 1f
cw_m m vss 0.5f
cw_ms ms vss 1f
cw_mx mx vss 0.5f
cw_mf mf vss 0.5f
cw_s s vss 0.5f
cw_sx sx vss 0.5f
cw_sf sf vss 0.5f
cw_q q vss 1f
.ends

.subckt event_counter pulse clear q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* clear buffer
xcb1_p clear_n clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcb1_n clear_n clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcb2_p clear_buf clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
xcb2_n clear_buf clear_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ripple chain, each bit clocked by the complement of the one below
xbit0 pulse q0 qb0 clear_buf clear_n vdd vss counter_bit
xbit1 qb0 q1 qb1 clear_buf clear_n vdd vss counter_bit
xbit2 qb1 q2 qb2 clear_buf clear_n vdd vss counter_bit
xbit3 qb2 q3 qb3 clear_buf clear_n vdd vss counter_bit
xbit4 qb3 q4 qb4 clear_buf clear_n vdd vss counter_bit
xbit5 qb4 q5 qb5 clear_buf clear_n vdd vss counter_bit
xbit6 qb5 q6 qb6 clear_buf clear_n vdd vss counter_bit
xbit7 qb6 q7 qb7 clear_buf clear_n vdd vss counter_bit
xbit8 qb7 q8 qb8 clear_buf clear_n vdd vss counter_bit
xbit9 qb8 q9 qb9 clear_buf clear_n vdd vss counter_bit

* estimated wire loads
cw_clear_n clear_n vss 2f
cw_clear_buf clear_buf vss 2f
cw_qb0 qb0 vss 1f
cw_qb1 qb1 vss 1f
cw_qb2 qb2 vss 1f
cw_qb3 qb3 vss 1f
cw_qb4 qb4 vss 1f
cw_qb5 qb5 vss 1f
cw_qb6 qb6 vss 1f
cw_qb7 qb7 vss 1f
cw_qb8 qb8 vss 1f
cw_qb9 qb9 vss 1f
.ends
