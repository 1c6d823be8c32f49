* Jitter monitor front end: input multiplexer, and starved edge stages with the trim and centring loads
* mux_out is ck_in while mode_meas is high, ring_fb while mode_ring is high, and held low while both are low.
.subckt mon_front ck_in ring_fb mode_meas mode_ring trim c5 c4 c3 c2 c1 c0 b3 b2 b1 b0
+ r0 rep_out mux_out ref_b del_b vbn vbp vdd vss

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

* The replica's p4 does not reach the supply at 800 MHz but does in the slower ring, so the loads sit
* on two equal full-swing stages behind a first inverter on the replica output, and r0 passes the same
* three stages with fixed loads. The two stages are starved from vbn and vbp and carry the line's band
* bank, so their delay is a fixed share of the locked period. Both carry the same loads, so the ring,
* which passes each node rising and falling, sees the same trim step as the comparator's edge.

* trim state
xti_p trim_n trim vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xti_n trim_n trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* delayed edge stages
* first inverter as the first out_buffer stage, so the replica output is loaded as the main line's p4
xd0_p del_0 rep_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0_n del_0 rep_out vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18
* 3.8 times a line stage's inverter, for the unit step below, with the same lengths so that it tracks
xda_sp h_da vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60.8 l=0.3 ad=17.632 as=17.632 pd=122.18 ps=122.18
xda_p del_a del_0 h_da vdd sky130_fd_pr__pfet_01v8 w=11.4 l=0.15 ad=3.306 as=3.306 pd=23.38 ps=23.38
xda_n del_a del_0 t_da vss sky130_fd_pr__nfet_01v8 w=5.7 l=0.15 ad=1.653 as=1.653 pd=11.98 ps=11.98
xda_sn t_da vbn vss vss sky130_fd_pr__nfet_01v8 w=15.2 l=0.3 ad=4.408 as=4.408 pd=30.98 ps=30.98
* trim branch, on in the low trim state, about 5% more current in both directions
xda_tsp g_da vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.3 ad=0.841 as=0.841 pd=6.38 ps=6.38
xda_tp h_da trim g_da vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xda_tn t_da trim_n q_da vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xda_tsn q_da vbn vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.3 ad=0.2059 as=0.2059 pd=2 ps=2
xdb_sp h_db vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60.8 l=0.3 ad=17.632 as=17.632 pd=122.18 ps=122.18
xdb_p del_b del_a h_db vdd sky130_fd_pr__pfet_01v8 w=11.4 l=0.15 ad=3.306 as=3.306 pd=23.38 ps=23.38
xdb_n del_b del_a t_db vss sky130_fd_pr__nfet_01v8 w=5.7 l=0.15 ad=1.653 as=1.653 pd=11.98 ps=11.98
xdb_sn t_db vbn vss vss sky130_fd_pr__nfet_01v8 w=15.2 l=0.3 ad=4.408 as=4.408 pd=30.98 ps=30.98
xdb_tsp g_db vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.3 ad=0.841 as=0.841 pd=6.38 ps=6.38
xdb_tp h_db trim g_db vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb_tn t_db trim_n q_db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdb_tsn q_db vbn vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.3 ad=0.2059 as=0.2059 pd=2 ps=2
* del_b and ref_b carry the ring gate, the edge buffer and the comparator clock's input or
* their copies, and these make up the rest of the next stage's gate load on del_a
xdd_p del_d del_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdd_n del_d del_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* reference edge stages
* ref_a is held as the high trim state and ref_b as the low one, so the reference lies between them
xr0_p ref_0 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0_n ref_0 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18
xra_sp h_ra vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60.8 l=0.3 ad=17.632 as=17.632 pd=122.18 ps=122.18
xra_p ref_a ref_0 h_ra vdd sky130_fd_pr__pfet_01v8 w=11.4 l=0.15 ad=3.306 as=3.306 pd=23.38 ps=23.38
xra_n ref_a ref_0 t_ra vss sky130_fd_pr__nfet_01v8 w=5.7 l=0.15 ad=1.653 as=1.653 pd=11.98 ps=11.98
xra_sn t_ra vbn vss vss sky130_fd_pr__nfet_01v8 w=15.2 l=0.3 ad=4.408 as=4.408 pd=30.98 ps=30.98
xra_tsp g_ra vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.3 ad=0.841 as=0.841 pd=6.38 ps=6.38
xra_tp h_ra vdd g_ra vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xra_tn t_ra vss q_ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xra_tsn q_ra vbn vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.3 ad=0.2059 as=0.2059 pd=2 ps=2
xrb_sp h_rb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60.8 l=0.3 ad=17.632 as=17.632 pd=122.18 ps=122.18
xrb_p ref_b ref_a h_rb vdd sky130_fd_pr__pfet_01v8 w=11.4 l=0.15 ad=3.306 as=3.306 pd=23.38 ps=23.38
xrb_n ref_b ref_a t_rb vss sky130_fd_pr__nfet_01v8 w=5.7 l=0.15 ad=1.653 as=1.653 pd=11.98 ps=11.98
xrb_sn t_rb vbn vss vss sky130_fd_pr__nfet_01v8 w=15.2 l=0.3 ad=4.408 as=4.408 pd=30.98 ps=30.98
xrb_tsp g_rb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.3 ad=0.841 as=0.841 pd=6.38 ps=6.38
xrb_tp h_rb vss g_rb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrb_tn t_rb vdd q_rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb_tsn q_rb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.3 ad=0.2059 as=0.2059 pd=2 ps=2
* ring gate's input on ref_b
xrg_p ring_dummy ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrg_n ring_dummy ref_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band banks
* band bank, 3.8 times the line's, so that the stage's delay follows the band
xc0_da del_a kb0_da sky130_fd_pr__cap_mim_m3_1 w=1 l=3.8
xs0_da kb0_da b0 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xc1_da del_a kb1_da sky130_fd_pr__cap_mim_m3_1 w=1 l=7.6
xs1_da kb1_da b1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xc2_da del_a kb2_da sky130_fd_pr__cap_mim_m3_1 w=2 l=7.6
xs2_da kb2_da b2 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xc3_da del_a kb3_da sky130_fd_pr__cap_mim_m3_1 w=4 l=7.6
xs3_da kb3_da b3 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
xc0_db del_b kb0_db sky130_fd_pr__cap_mim_m3_1 w=1 l=3.8
xs0_db kb0_db b0 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xc1_db del_b kb1_db sky130_fd_pr__cap_mim_m3_1 w=1 l=7.6
xs1_db kb1_db b1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xc2_db del_b kb2_db sky130_fd_pr__cap_mim_m3_1 w=2 l=7.6
xs2_db kb2_db b2 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xc3_db del_b kb3_db sky130_fd_pr__cap_mim_m3_1 w=4 l=7.6
xs3_db kb3_db b3 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
xc0_ra ref_a kb0_ra sky130_fd_pr__cap_mim_m3_1 w=1 l=3.8
xs0_ra kb0_ra b0 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xc1_ra ref_a kb1_ra sky130_fd_pr__cap_mim_m3_1 w=1 l=7.6
xs1_ra kb1_ra b1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xc2_ra ref_a kb2_ra sky130_fd_pr__cap_mim_m3_1 w=2 l=7.6
xs2_ra kb2_ra b2 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xc3_ra ref_a kb3_ra sky130_fd_pr__cap_mim_m3_1 w=4 l=7.6
xs3_ra kb3_ra b3 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
xc0_rb ref_b kb0_rb sky130_fd_pr__cap_mim_m3_1 w=1 l=3.8
xs0_rb kb0_rb b0 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xc1_rb ref_b kb1_rb sky130_fd_pr__cap_mim_m3_1 w=1 l=7.6
xs1_rb kb1_rb b1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xc2_rb ref_b kb2_rb sky130_fd_pr__cap_mim_m3_1 w=2 l=7.6
xs2_rb kb2_rb b2 vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xc3_rb ref_b kb3_rb sky130_fd_pr__cap_mim_m3_1 w=4 l=7.6
xs3_rb kb3_rb b3 vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18

* trim load, with the trim branch about 20 ps in all
* The capacitor's step grows at ss and shrinks at ff against the locked period and the branch's does the
* opposite, so the two are mixed to keep d2 - d1 within 15% of 20 ps at every corner.
xkt_da del_a kt_da sky130_fd_pr__cap_mim_m3_1 w=1 l=1.8
xst_da kt_da trim vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkt_db del_b kt_db sky130_fd_pr__cap_mim_m3_1 w=1 l=1.8
xst_db kt_db trim vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkt_ra ref_a kt_ra sky130_fd_pr__cap_mim_m3_1 w=1 l=1.8
xst_ra kt_ra vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkt_rb ref_b kt_rb sky130_fd_pr__cap_mim_m3_1 w=1 l=1.8
xst_rb kt_rb vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* centring code, six bits binary
* One unit is a minimum NMOS switch with its own floating source, about 0.7 fF on a rising node and a
* third of that on a falling one, where the source stops a threshold below the supply. A minimum MIM on
* one node would be about 3 ps. Every bit has the same units on del_a and del_b, so each code moves
* the rising and the falling edge alike, and the unit's switch and junction are counted in every bit.
xu5_da del_a c5 u5_da vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
xu4_da del_a c4 u4_da vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xu3_da del_a c3 u3_da vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xu2_da del_a c2 u2_da vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xu1_da del_a c1 u1_da vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xu0_da del_a c0 u0_da vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xu5_db del_b c5 u5_db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
xu4_db del_b c4 u4_db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xu3_db del_b c3 u3_db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xu2_db del_b c2 u2_db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xu1_db del_b c1 u1_db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xu0_db del_b c0 u0_db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* the same units on the reference path, held at code 32
xu5_ra ref_a vdd u5_ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
xu4_ra ref_a vss u4_ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xu3_ra ref_a vss u3_ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xu2_ra ref_a vss u2_ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xu1_ra ref_a vss u1_ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xu0_ra ref_a vss u0_ra vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xu5_rb ref_b vdd u5_rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
xu4_rb ref_b vss u4_rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xu3_rb ref_b vss u3_rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xu2_rb ref_b vss u2_rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xu1_rb ref_b vss u1_rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xu0_rb ref_b vss u0_rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

* estimated wire loads
cw_selmeasn sel_meas_n vss 1f
cw_selringn sel_ring_n vss 1f
cw_gmx gm_x vss 0.5f
cw_grx gr_x vss 0.5f
cw_gox go_x vss 0.5f
cw_muxout mux_out vss 2f
cw_trimn trim_n vss 2f
cw_del0 del_0 vss 1f
cw_ref0 ref_0 vss 1f
* the loaded nodes run past their bank of 63 units and the band bank
cw_dela del_a vss 8f
cw_delb del_b vss 8f
cw_refa ref_a vss 8f
cw_refb ref_b vss 8f
* next-stage inputs of the gate-load copies, as on a buffer's first stage
cw_deld del_d vss 5f
cw_ringdummy ring_dummy vss 5f
cw_ktda kt_da vss 0.5f
cw_ktdb kt_db vss 0.5f
cw_ktra kt_ra vss 0.5f
cw_ktrb kt_rb vss 0.5f
.ends
