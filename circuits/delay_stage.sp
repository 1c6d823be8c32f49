* Pseudo-differential current-starved delay stage with a 4-bit capacitor band
* Each side is two starved inverters in series, so out_p is in_p delayed by two inversions.
* Two starved nodes share the quarter period, so each node still swings rail to rail at lock.
.subckt delay_stage in_p in_n out_p out_n vbn vbp b3 b2 b1 b0 vdd vss

* starved inverter a, p side
* 2x Lmin: flicker and matching; width for the stage delay sigma and the reach of band 0 at ss
xspa_p ha_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Switches 1.5x the first cut: with the drawn wiring and the open band banks on each node,
* band 0 otherwise fell short of 840 MHz at the window's top at ss.
xwpa_p y_p in_p ha_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwna_p y_p in_p ta_p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 2x Lmin: flicker and matching
xsna_p ta_p vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* starved inverter b, p side
xspb_p hb_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwpb_p out_p y_p hb_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwnb_p out_p y_p tb_p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsnb_p tb_p vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* starved inverter a, n side
xspa_n ha_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwpa_n y_n in_n ha_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwna_n y_n in_n ta_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsna_n ta_n vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* starved inverter b, n side
xspb_n hb_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwpb_n out_n y_n hb_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwnb_n out_n y_n tb_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsnb_n tb_n vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
* Starved from vbn and vbp at a quarter of the main current, so the pair never overpowers the
* starved inverters at the bottom of the control range and the stage cannot freeze.
xkh kh vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkp_p out_p out_n kh vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp_n out_n out_p kh vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn_p out_p out_n kt vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkn_n out_n out_p kt vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkt kt vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band capacitors on y_p
* Every starved node carries its own bank of 2, 4, 8 and 16 fF, so both nodes of a side
* slow down together and neither runs out of swing in the high bands. The smallest bit is
* one 1 um square, the smallest MIM width, because a series pair leaves a node with no DC path.
xc0_yp y_p k0_yp sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc1_yp y_p k1_yp sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xc2_yp y_p k2_yp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_yp y_p k3_yp sky130_fd_pr__cap_mim_m3_1 w=2 l=4
* Switches are kept near minimum width, because an off switch leaves its drain junction in series
* with its capacitor on the node in every band. Their on time constants are 8 to 27 ps at ss.
xs0_yp k0_yp b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_yp k1_yp b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_yp k2_yp b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3_yp k3_yp b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band capacitors on y_n
xc0_yn y_n k0_yn sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc1_yn y_n k1_yn sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xc2_yn y_n k2_yn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_yn y_n k3_yn sky130_fd_pr__cap_mim_m3_1 w=2 l=4
xs0_yn k0_yn b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_yn k1_yn b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_yn k2_yn b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3_yn k3_yn b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band capacitors on out_p
xc0_op out_p k0_op sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc1_op out_p k1_op sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xc2_op out_p k2_op sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_op out_p k3_op sky130_fd_pr__cap_mim_m3_1 w=2 l=4
xs0_op k0_op b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_op k1_op b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_op k2_op b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3_op k3_op b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band capacitors on out_n
xc0_on out_n k0_on sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc1_on out_n k1_on sky130_fd_pr__cap_mim_m3_1 w=1 l=2
xc2_on out_n k2_on sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3_on out_n k3_on sky130_fd_pr__cap_mim_m3_1 w=2 l=4
xs0_on k0_on b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1_on k1_on b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2_on k2_on b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3_on k3_on b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
