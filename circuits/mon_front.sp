* Jitter monitor front end: input multiplexer, ring inverter and the replica's trim load
* mux_out is ck_in while mode_meas is high, ring_fb while mode_ring is high, and held low while both are low.
.subckt mon_front ck_in ring_fb mode_meas mode_ring trim c4 c3 c2 c1 c0 rep_out mux_out ring_out vdd vss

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

* ring inverter
* minimum input, because every femtofarad on rep_out shifts the replica delay
xri_p ring_out rep_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xri_n ring_out rep_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim step, d2 against d1
* 4 fF MIM behind its switch, about 20 ps on a rising edge at 800 MHz
xct rep_out kt sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xst kt trim vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* centring code, binary
* The two low bits are NMOS gate capacitors, because one step is only about half a
* femtofarad and a MIM series pair would leave a node with no DC path.
xcc0 k0 rep_out k0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* switch widths scale with their capacitors
xsc0 k0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc1 k1 rep_out k1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsc1 k1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc2 rep_out k2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1.33
xsc2 k2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcc3 rep_out k3 sky130_fd_pr__cap_mim_m3_1 w=1.33 l=2
xsc3 k3 c3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc4 rep_out k4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.67
xsc4 k4 c4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* estimated wire loads
cw_smn sel_meas_n vss 1f
cw_srn sel_ring_n vss 1f
cw_gmx gm_x vss 0.5f
cw_grx gr_x vss 0.5f
cw_gox go_x vss 0.5f
cw_mux mux_out vss 2f
cw_ring ring_out vss 2f
cw_rep rep_out vss 2f
cw_kt kt vss 0.5f
cw_k0 k0 vss 0.5f
cw_k1 k1 vss 0.5f
cw_k2 k2 vss 0.5f
cw_k3 k3 vss 0.5f
cw_k4 k4 vss 0.5f
.ends
