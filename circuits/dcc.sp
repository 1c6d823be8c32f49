* Duty-cycle corrector, threshold adjuster on a slowed edge with an integrating loop
.subckt dcc in sense hold freeze nbias out vdd vss

* control inverters
xphi hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnhi hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfv freeze_n freeze vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnfv freeze_n freeze vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slowed edge
* 3x Lmin for a ramp of about 150 ps
* Low-threshold pmos, because a plain one rose too slowly at ss and -40 C to pass the short low
* pulses of a 60% input.
xpsl slow in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsl slow in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold adjuster
* weak fixed pull-up and pull-down, so the vctl branch sets the threshold
* narrow pull-up, so that 60% input still reaches 50% at ff after the line's own distortion
xpad skew slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xnad skew slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* control branch at most this strong, because a steeper transfer made the loop cycle at ss
xnsw skew slow ctl vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnct ctl vctl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sharpening chain
xps1 sharp skew vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns1 sharp skew vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* A third inverter makes ck_in the complement of the input, so that the sensed tap itself can
* feed the integrator's inverting input.
xps3 sharp2 sharp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xns3 sharp2 sharp vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* sized like the third out_buffer stage for about 10 fF
xps2 out sharp2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xns2 out sharp2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* integrator input and reference
* The amplifier holds sum at half of vdd, so the sensed tap's own average is half of vdd at rest.
* The tap is compared with half of vdd rather than with its complement, because a complement's
* buffer shortens the high time exactly as the tap's does and hides the buffers' own duty error
* (about 1.5% at ss).
* The three resistors are alike, so their voltage coefficient cancels.
xrin sense sense_r vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
xrup vdd ref vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
xrdn ref vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* freeze
* The input resistor's far end is moved from sum to a copy of ref, so sum is left with the
* integrating capacitor alone and vctl keeps its level. The copy takes the tap's current while
* frozen and sits near the tap's average, so little charge moves into sum when it reconnects.
* ref itself is never switched, because a kick there moves vctl straight away.
xrup2 vdd park vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
xrdn2 park vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
xcpark park vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Low-threshold pmos, because at ss and -40 C a plain pair barely conducts at half of vdd, and its
* nonlinear resistance rectified the tap's current into a residual of 4%.
xnfz sense_r freeze_n sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfz sense_r freeze sum vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfr sense_r freeze park vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfr sense_r freeze_n park vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integrating amplifier
* four-unit tail, because with one unit the amplifier's own pole made the loop cycle at ss
* with 40% input; left on while held so that the release gives no kick
xntl tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* wide pair, so the virtual ground stays within a few mV while the input current swings
xnia mirror ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnib vctl sum tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long mirror for output resistance
xpma mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmb vctl mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 80 fF, a time constant of about 16 ns with the input resistor
xcint sum vctl sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* mid-scale hold
* An nmos diode sets vctl near the control device's threshold at every corner, so that ck_in, and
* the logic clock with it, keeps toggling while held. Its low-threshold source still conducts at
* ss and -40 C.
xphd vctl hold_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndd vctl vctl hold_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnds hold_x hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sum shorted to ref while held, so the amplifier is balanced at the release
xnsh sum hold ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsh sum hold_n ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start aids
* At ff and -40 C gmin stepping took the kit's poly resistors here to voltages where their body
* model fails. The resistor nodes rest near half of vdd, and the node set only steers an op.
.nodeset v(park)={vdd/2} v(ref)={vdd/2} v(sum)={vdd/2} v(sense_r)={vdd/2}

* estimated wire loads
cw1 hold_n vss 1f
cw2 slow vss 1f
cw3 skew vss 1f
cw4 ctl vss 0.5f
cw5 sharp vss 1f
cw12 sharp2 vss 1f
cw6 tail vss 1f
cw7 mirror vss 1f
cw8 vctl vss 2f
cw9 sum vss 1f
cw10 ref vss 1f
cw11 hold_x vss 0.5f
cw13 freeze_n vss 1f
cw14 sense_r vss 0.5f
cw15 park vss 1f
.ends
