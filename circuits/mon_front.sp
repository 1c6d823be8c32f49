* Jitter monitor front end: input multiplexer, edge stages with the trim and centring loads, ring inverter
* mux_out is ck_in while mode_meas is high, ring_fb while mode_ring is high, and held low while both are low.
.subckt mon_front ck_in ring_fb mode_meas mode_ring trim c4 c3 c2 c1 c0 r0 rep_out mux_out ring_out
+ ref_b del_b vdd vss

* measurement gate
* small input: ck_in also drives the main line and the logic divider
xgm_pa sel_meas_n ck_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgm_pb sel_meas_n mode_meas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgm_na sel_meas_n ck_in gm_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgm_nb gm_x mode_meas vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring gate
xgr_pa sel_ring_n ring_fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgr_pb sel_ring_n mode_ring vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgr_na sel_ring_n ring_fb gr_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgr_nb gr_x mode_ring vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output gate
* drive matches the corrector's output stage, so the replica splitter sees a similar edge
xgo_pa mux_out sel_meas_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgo_pb mux_out sel_ring_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgo_na mux_out sel_meas_n go_x vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgo_nb go_x sel_ring_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The replica's p4 does not reach the supply at 800 MHz but does in the slower ring, so a load on it
* moves its edges differently in the two modes. The trim and centring loads therefore sit behind two
* full-swing inverters on the replica output, and r0 passes two inverters of the same kind and load
* on its way to the comparator.

* delayed edge stages
* first inverter as the first out_buffer stage, so the replica output is loaded as the main line's p4
xda_p del_a rep_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda_n del_a rep_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* four times the first, so that one minimum MIM is a centring step of about 4 ps, and its PMOS
* 2.6 times its NMOS, so that the trim moves the rising and falling edges alike
xdb_p del_b del_a vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xdb_n del_b del_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input like the comparator clock's chain on ref_b
xdc_p del_c del_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc_n del_c del_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference edge stages
xra_p ref_a r0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra_n ref_a r0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrb_p ref_b ref_a vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xrb_n ref_b ref_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring inverter
xri_p ring_out del_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xri_n ring_out del_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* its copy on the reference path
xrr_p ring_dummy ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrr_n ring_dummy ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trim step, d2 against d1
* six unit MIMs behind one switch, about 20 ps
xkt_1 del_b kt sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkt_2 del_b kt sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkt_3 del_b kt sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkt_4 del_b kt sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkt_5 del_b kt sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkt_6 del_b kt sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xskt kt trim vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* the copy on the reference path, switched out
xkrt_1 ref_b krt sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkrt_2 ref_b krt sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkrt_3 ref_b krt sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkrt_4 ref_b krt sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkrt_5 ref_b krt sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkrt_6 ref_b krt sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xskrt krt vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* centring code, binary, on del_b
* Every bit is made of unit MIMs, so the steps are equal, and each switch is half a micron wide a unit.
xk0_1 del_b k0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsk0 k0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xk1_1 del_b k1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk1_2 del_b k1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsk1 k1 c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2_1 del_b k2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk2_2 del_b k2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk2_3 del_b k2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk2_4 del_b k2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsk2 k2 c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk3_1 del_b k3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk3_2 del_b k3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk3_3 del_b k3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk3_4 del_b k3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk3_5 del_b k3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk3_6 del_b k3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk3_7 del_b k3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk3_8 del_b k3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsk3 k3 c3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk4_1 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk4_2 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk4_3 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk4_4 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk4_5 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk4_6 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk4_7 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk4_8 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk4_9 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk4_10 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk4_11 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk4_12 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk4_13 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk4_14 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk4_15 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xk4_16 del_b k4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xsk4 k4 c4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the same bank on ref_b, held at code 19, so that the two trim states sit about half a trim
* step either side of the reference at code 16
xkr0_1 ref_b kr0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xskr0 kr0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkr1_1 ref_b kr1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr1_2 ref_b kr1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xskr1 kr1 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkr2_1 ref_b kr2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr2_2 ref_b kr2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr2_3 ref_b kr2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr2_4 ref_b kr2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xskr2 kr2 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkr3_1 ref_b kr3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr3_2 ref_b kr3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr3_3 ref_b kr3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr3_4 ref_b kr3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr3_5 ref_b kr3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr3_6 ref_b kr3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr3_7 ref_b kr3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr3_8 ref_b kr3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xskr3 kr3 vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkr4_1 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr4_2 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr4_3 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr4_4 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr4_5 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr4_6 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr4_7 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr4_8 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr4_9 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr4_10 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr4_11 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr4_12 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr4_13 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr4_14 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr4_15 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xkr4_16 ref_b kr4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xskr4 kr4 vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
cw_smn sel_meas_n vss 1f
cw_srn sel_ring_n vss 1f
cw_gmx gm_x vss 0.5f
cw_grx gr_x vss 0.5f
cw_gox go_x vss 0.5f
cw_mux mux_out vss 2f
cw_ring ring_out vss 2f
* next-stage input, as the ring gate and divider on ring_out
cw_ringd ring_dummy vss 5f
cw_dela del_a vss 1f
cw_delb del_b vss 1f
* second buffer stage, as tap_load
cw_delc del_c vss 5f
cw_refa ref_a vss 1f
cw_refb ref_b vss 1f
cw_kt kt vss 0.5f
cw_krt krt vss 0.5f
cw_k0 k0 vss 0.5f
cw_k1 k1 vss 0.5f
cw_k2 k2 vss 0.5f
cw_k3 k3 vss 0.5f
cw_k4 k4 vss 0.5f
cw_kr0 kr0 vss 0.5f
cw_kr1 kr1 vss 0.5f
cw_kr2 kr2 vss 0.5f
cw_kr3 kr3 vss 0.5f
cw_kr4 kr4 vss 0.5f
.ends
