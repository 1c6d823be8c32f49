* Delay line bias: vctrl to vbn, with vbp from a PMOS replica of the same current
.subckt line_bias vctrl vbn vbp vdd vss

* Every vbp branch is four equal units, so the curve from vctrl to vbp is that of one unit at
* four times the current. vbp carries the gates of every starving PMOS in both lines, about 2 pF,
* and one unit alone left it a 5 ns time constant, which rang with the loop.

* control current into the PMOS replica
* The replica carries a fixed resistor current, plus an NMOS current that rises with vctrl,
* less a PMOS current that falls with it. The NMOS alone is subthreshold below about 0.75 V,
* and the PMOS keeps the delay gain up over the bottom of the control range. The resistor and
* PMOS set the log-slope of the current within about 1.5:1 from 0.62 to 1.0 V at every corner,
* where the line locks, so the delay gain at lock varies little.
xnc1 vbp vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnc2 vbp vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnc3 vbp vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnc4 vbp vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpc1 vbp vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xpc2 vbp vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xpc3 vbp vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
xpc4 vbp vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98
* about 16 kOhm a unit
xrf1 vbp vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.4
xrf2 vbp vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.4
xrf3 vbp vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.4
xrf4 vbp vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.4

* PMOS replica gives vbp
* a quarter of a starving PMOS a unit
* The vbn branch mirrors three of these four units into three NMOS units, a quarter less current.
* vbn carries about a third of the gate capacitance of vbp, and with no decoupling capacitor it
* follows vctrl as fast as four units with 200 fF did.
xpd1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS diode gives vbn
* a quarter of a starving NMOS a unit
xnd1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias decoupling
* 200 fF: holds vbp against the stages' gate kicks
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
