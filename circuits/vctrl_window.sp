* Window comparator on vctrl, flags low and high
.subckt vctrl_window vctrl nbias low high vdd vss

* threshold ladder, 0.322 and 0.678 of vdd
xrladder_bot th_low vss vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrladder_mid th_high th_low vss sky130_fd_pr__res_xhigh_po_0p35 l=16.6
xrladder_top vdd th_high vss sky130_fd_pr__res_xhigh_po_0p35 l=15

* high comparator, first stage
xnhtail htail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long input pair: offset
xnhin_p hmirror vctrl htail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhin_n hfirst th_high htail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphload_p hmirror hmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphload_n hfirst hmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high comparator, gain stage and output
xphgain hsecond hfirst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhgain hsecond nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphout high hsecond vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnhout high hsecond vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low comparator, first stage
* Inputs are swapped against the high comparator, so low is asserted below
* the threshold. The tail is squeezed near 0.58 V but the pair still trips
* where its inputs are equal.
xnltail ltail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlin_p lmirror th_low ltail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlin_n lfirst vctrl ltail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplload_p lmirror lmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplload_n lfirst lmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low comparator, gain stage and output
xplgain lsecond lfirst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlgain lsecond nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplout low lsecond vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnlout low lsecond vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
cw1 th_low vss 1f
cw2 th_high vss 1f
cw3 htail vss 0.5f
cw4 hmirror vss 0.5f
cw5 hfirst vss 0.5f
cw6 hsecond vss 0.5f
cw7 ltail vss 0.5f
cw8 lmirror vss 0.5f
cw9 lfirst vss 0.5f
cw10 lsecond vss 0.5f
.ends
