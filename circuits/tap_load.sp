* Load of one buffer input, for line taps that drive no output
.subckt tap_load in vdd vss
* same as the first stage of out_buffer
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18
* input of the second buffer stage and its wire
cw out vss 3f
.ends
