* Main delay line: splitter, dummy stage, four stages and a tail load
* stage and tail load
.include delay_stage.sp
.include stage_load.sp
.subckt delay_line ck_in t0 t0_n p1 n1 p2 n2 p3 n3 p4 n4 vbn vbp b3 b2 b1 b0 vdd vss

* splitter
* transmission gate against an inverter of about the same delay
xtp sp_p vss ck_in vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn sp_p vdd ck_in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip sp_n ck_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin sp_n ck_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy stage
xd sp_p sp_n t0 t0_n vbn vbp b3 b2 b1 b0 vdd vss delay_stage

* line
x1 t0 t0_n p1 n1 vbn vbp b3 b2 b1 b0 vdd vss delay_stage
x2 p1 n1 p2 n2 vbn vbp b3 b2 b1 b0 vdd vss delay_stage
x3 p2 n2 p3 n3 vbn vbp b3 b2 b1 b0 vdd vss delay_stage
x4 p3 n3 p4 n4 vbn vbp b3 b2 b1 b0 vdd vss delay_stage

* tail load
* gives p4 and n4 the same next-stage load as the other taps
xt p4 n4 vbn vbp vdd vss stage_load

.ends
