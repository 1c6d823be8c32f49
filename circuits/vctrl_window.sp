* Window comparator on vctrl, flags low and high
.subckt vctrl_window vctrl nbias low high vdd vss

* local PMOS bias, 10 uA
* unit devices of the bias block
xnpb pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* high threshold, a PMOS drop below vdd
* The thresholds come from device drops rather than a ladder, so they follow the pump's own
* compliance: its up source runs out of room a PMOS drop below vdd, its dn sink an NMOS drop
* above vss. Low-threshold devices make each drop about 0.6 V at 10 uA.
xnth thigh nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four units: weak inversion, so the drop moves little with corner
xpth1 thigh thigh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpth2 thigh thigh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpth3 thigh thigh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpth4 thigh thigh vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* low threshold, an NMOS drop above vss
xptl tlow pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four long units: mismatch, and about 0.6 V at 10 uA
xntl1 tlow tlow vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntl2 tlow tlow vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntl3 tlow tlow vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntl4 tlow tlow vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high comparator, NMOS pair
* two units in series, 5 uA: the flags follow a slow vctrl, so the comparators run at half current
xnhtail1 htail nbias htail_x vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhtail2 htail_x nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long input pair and loads: offset
xnhin_p hmirror vctrl htail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhin_n hfirst thigh htail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphload_p hmirror hmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphload_n hfirst hmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* high comparator, gain stage and output
xphgain hsecond hfirst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhgain1 hsecond nbias hgain_x vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhgain2 hgain_x nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphout high hsecond vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnhout high hsecond vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low comparator, PMOS pair
* Low-threshold PMOS inputs keep the tail source out of triode with vctrl near 0.6 V and vdd
* at 1.71 V. Low is asserted below the threshold.
* two units in series, 5 uA, as in the high comparator
xpltail1 ltail pbias ltail_x vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpltail2 ltail_x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two units a side: offset
xplin_p1 lmirror tlow ltail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplin_p2 lmirror tlow ltail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplin_n1 lfirst vctrl ltail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplin_n2 lfirst vctrl ltail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlload_p lmirror lmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlload_n lfirst lmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low comparator, gain stage and output
xnlgain lsecond lfirst vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xplgain1 lsecond pbias lgain_x vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplgain2 lgain_x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplout low lsecond vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnlout low lsecond vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
cw1 tlow vss 1f
cw2 thigh vss 1f
cw3 pbias vss 1f
cw4 htail vss 0.5f
cw5 hmirror vss 0.5f
cw6 hfirst vss 0.5f
cw7 hsecond vss 0.5f
cw8 ltail vss 0.5f
cw9 lmirror vss 0.5f
cw10 lfirst vss 0.5f
cw11 lsecond vss 0.5f
cw12 htail_x vss 0.5f
cw13 hgain_x vss 0.5f
cw14 ltail_x vss 0.5f
cw15 lgain_x vss 0.5f
.ends
