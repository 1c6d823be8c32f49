* Duty-cycle corrector, threshold adjuster on a slowed edge with an integrating loop
.subckt dcc in ph0 ph0_n hold nbias out vdd vss

* hold inverter
xphi hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnhi hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slowed edge
* 3x Lmin for a ramp of about 150 ps, pmos five times wider for equal rise and fall
xpsl slow in vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.5 ad=0.609 as=0.609 pd=4.78 ps=4.78
xnsl slow in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold adjuster
* weak fixed pull-up and pull-down, so the vctl branch sets the threshold
xpad skew slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xnad skew slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsw skew slow ctl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long control device for a gentler slope against vctl
xnct ctl vctl vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* sharpening chain
xps1 sharp skew vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns1 sharp skew vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* sized like the third out_buffer stage for about 10 fF
xps2 out sharp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xns2 out sharp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* integrator tail, off while held
xntl tail nbias tail_sw vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnts tail_sw hold_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering pair
* The unit current is sunk from vctl while ph0_n is above ph0 and dumped into a pmos diode otherwise.
* Dumping to vdd made the tail swing by 0.3 V each cycle and pull enough charge from vctl to offset the duty by 10%.
xnp0 dump ph0 tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp1 vctl ph0_n tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* two unit diodes hold the dump node near the middle of the vctl range
xpdump0 dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdump1 dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half-unit source into vctl
* two unit diodes share the unit current, a third unit device copies half of it
xnsrc half nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphd0 half half vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphd1 half half vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphs vctl half vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mid-scale hold, 20 kohm each side
xphd hold_up hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrup hold_up vctl vss sky130_fd_pr__res_high_po w=0.35 l=20
xrdn vctl hold_dn vss sky130_fd_pr__res_high_po w=0.35 l=20
xnhd hold_dn hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrating capacitor, about 0.1 pF for a settling time near 30 ns
xcint vctl vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* estimated wire loads
cw1 hold_n vss 1f
cw2 slow vss 1f
cw3 skew vss 1f
cw4 ctl vss 0.5f
cw5 sharp vss 1f
cw6 tail vss 1f
cw7 tail_sw vss 0.5f
cw8 half vss 1f
cw12 dump vss 1f
cw9 vctl vss 2f
cw10 hold_up vss 0.5f
cw11 hold_dn vss 0.5f
.ends
