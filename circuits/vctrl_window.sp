* Window comparator on vctrl, flags low and high
.subckt vctrl_window vctrl nbias low high vdd vss

* local PMOS bias, 10 uA
* unit devices of the bias block
xnpb pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* high threshold, 4/11 of the way from an NMOS drop to vdd
* A PMOS drop below vdd followed temperature, from 0.93 V at ss and -40 C to 1.33 V at ff, 1.71 V
* and 125 C. One strongly inverted diode of about 0.9 V, whose drop hardly moves with temperature,
* now gives 7/11 of the threshold and the supply the rest, so it stays within 1.18 to 1.26 V.
* 0.69 um wide: at 0.35 um their mismatch put the threshold's sigma at 8.9 mV
xrht1 vdd thigh_t1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.2
xrht2 thigh_t1 thigh_t2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.2
xrht3 thigh_t2 thigh_t3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.2
xrht4 thigh_t3 thigh_t4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.2
xrht5 thigh_t4 thigh_t5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.2
xrht6 thigh_t5 thigh_t6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.2
xrht7 thigh_t6 thigh vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.2
xrhb1 thigh thigh_b1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.2
xrhb2 thigh_b1 thigh_b2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.2
xrhb3 thigh_b2 thigh_b3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.2
xrhb4 thigh_b3 hdrop vss sky130_fd_pr__res_xhigh_po w=0.69 l=5.2
* W/L of 0.2 at about 5 uA: strong inversion, where the drop is nearly flat in temperature
xnhd hdrop hdrop vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2.4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* low threshold, an NMOS drop above vss
* The pump's dn sink runs out of room about an NMOS drop above vss, and this drop follows it.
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
cw16 hdrop vss 0.5f
.ends
