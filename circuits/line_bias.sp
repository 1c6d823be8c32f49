* Delay line bias: vctrl to vbn, with vbp from a PMOS replica of the same current
.subckt line_bias vctrl vbn vbp vdd vss

* control current into the PMOS replica
* The replica carries a fixed resistor current, plus an NMOS current that rises with vctrl,
* less a PMOS current that falls with it. The NMOS alone is subthreshold below about 0.75 V,
* and the PMOS keeps the delay gain up over the bottom of the control range.
xnc vbp vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpc vbp vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 24 kOhm, 25 uA
xrf vbp vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.6

* PMOS replica gives vbp
* a third of a starving PMOS
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS diode gives vbn
* a third of a starving NMOS
xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias decoupling
* 200 fF each: holds vbn and vbp against the stages' gate kicks
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
