* Period-jitter monitor: delay pair and comparator, with the event counter and the ring divider

.subckt monitor_pair ck_in mode_meas mode_ring trim c4 c3 c2 c1 c0 vbn vbp b3 b2 b1 b0 lead ring_out vdd vss

* front end and replica line
xfront ck_in ring_out mode_meas mode_ring trim c4 c3 c2 c1 c0 r0 rep_out mux_out ring_out
+ ref_b del_b vdd vss mon_front
xreplica mux_out r0 r0_n r1 r1_n r2 r2_n r3 r3_n rep_out r4_n vbn vbp b3 b2 b1 b0 vdd vss delay_line

* edge buffers
xedge_ref ref_b edge_ref vdd vss out_buffer
xedge_del del_b edge_del vdd vss out_buffer
* about 45 fF each, so both edges have the 40 ps ramp of a loaded phase output
xload_ref edge_ref vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xload_del edge_del vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

* comparator clock
* from ref_b through the first three out_buffer stages and a wider last one, so it rises about half
* an edge after edge_ref crosses mid-supply
xck1_p ck_a ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xck1_n ck_a ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xck2_p ck_b ck_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xck2_n ck_b ck_a vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xck3_p clk_buf ck_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xck3_n clk_buf ck_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck_p sa_clk clk_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck_n sa_clk clk_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap loads, one buffer input a tap as on the main line
xload_r0n r0_n vdd vss tap_load
xload_r1 r1 vdd vss tap_load
xload_r1n r1_n vdd vss tap_load
xload_r2 r2 vdd vss tap_load
xload_r2n r2_n vdd vss tap_load
xload_r3 r3 vdd vss tap_load
xload_r3n r3_n vdd vss tap_load
xload_r4n r4_n vdd vss tap_load

* comparator
xcompare edge_ref edge_del sa_clk lead vdd vss strongarm

* estimated wire loads
cw_ref edge_ref vss 2f
cw_del edge_del vss 2f
cw_cka ck_a vss 0.5f
cw_ckb ck_b vss 1f
cw_clkbuf clk_buf vss 2f
cw_clk sa_clk vss 2f
.ends

.subckt monitor ck_in mode_meas mode_ring trim c4 c3 c2 c1 c0 vbn vbp b3 b2 b1 b0
+ clear q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ring_div vdd vss

xpair ck_in mode_meas mode_ring trim c4 c3 c2 c1 c0 vbn vbp b3 b2 b1 b0 lead ring_out vdd vss monitor_pair
xcount lead clear q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss event_counter
xdivide ring_out ring_div vdd vss tspc_div4

* estimated wire loads
cw_lead lead vss 1f
.ends
