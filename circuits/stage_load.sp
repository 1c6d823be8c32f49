* Input half of a delay stage, the next-stage load on the last taps
.subckt stage_load in_p in_n vbn vbp vdd vss

* starved inverter, p side, as in delay_stage
xsp_p h_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwp_p y_p in_p h_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwn_p y_p in_p t_p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsn_p t_p vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* starved inverter, n side
xsp_n h_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwp_n y_n in_n h_n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwn_n y_n in_n t_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsn_n t_n vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The second inverter and the band bank are left out. A MIM capacitor of about their 8 fF
* stands in on y, so y slews as in a full stage and the Miller load on the input is the same.
* 1.8 um square: 6.5 fF of area and 1.4 fF of edge
xcy_p y_p vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xcy_n y_n vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8

.ends
