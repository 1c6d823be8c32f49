* Delay line bias: vctrl to vbn, with vbp from a PMOS replica of the same current
.subckt line_bias vctrl vbn vbp vdd vss

* The replica diode and the resistor floor are four equal units each. vbp carries the gates of
* every starving PMOS in both lines, about 2 pF, and one unit alone left it a 5 ns time
* constant, which rang with the loop.

* control current into the PMOS replica
* The replica carries a fixed resistor current, plus an NMOS current that rises with vctrl,
* less a PMOS current that falls with it. The PMOS sets the delay gain over the bottom of the
* control range, where the core NMOS is subthreshold.
* The line's switches and wiring hold a growing share of its delay as the current rises, so the
* current's log-slope must rise with it. A thick-oxide NMOS, which turns on later than the core
* one and latest when cold, steepens the current near the top, where band 0 locks 800 MHz at ss.
* three units: with the narrower PMOS they keep the log-slope where tt and ff lock 600 MHz
xnc1 vbp vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnc2 vbp vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnc3 vbp vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum length: at the top of the window its current rises when cold, which lifts band 0 at
* ss and -40 C, where the thick-oxide units turn on latest
xnc4 vbp vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* thick oxide: under 3 uA below 0.7 V at every corner, 50 to 60 uA at 1 V
xnh1 vbp vctrl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh2 vbp vctrl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh3 vbp vctrl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh4 vbp vctrl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.6 um: tt at 600 MHz sat at its overshoot bound with 0.7 um
xpc1 vbp vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpc2 vbp vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpc3 vbp vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpc4 vbp vctrl vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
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
