* Duty-cycle corrector, threshold adjuster on the slowed edge that sets ck_in's falling edge
.subckt dcc in ph0 hold nbias out vdd vss

* hold inverter
xphi hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnhi hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input select
* 2:1 for equal edges, small because in_n only steers the adjuster and the edge select
xpin in_n in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnin in_n in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slowed edge
* Only the falling ramp, which follows the rising input, is slowed.
* 3x Lmin nmos for a falling ramp of about 100 ps (10 to 90%, tt), short pmos for a quick return
xpsl slow in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnsl slow in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold adjuster
* The pull-up is enabled only while in is high and is starved by vctl, so vctl sets where skew
* rises on the slowed ramp. A higher vctl gives a later falling edge on ck_in.
* 3x Lmin like the control device it replaced, half its width for power
xpct pull vctl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.5 um, so the stack still gives the earliest edge that 40% input needs at ff and 600 MHz
xpad pass slow pull vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpen skew in_n pass vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* weak fixed pull-down against the starved pull-up
xnad skew slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* skew is reset while in is low, so vctl never reaches ck_in's rising edge.
xnrs skew in_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fixed ramp for ck_in's rising edge
* A separate inverter, because the adjuster's gates on slow loaded its ramp by an amount that
* followed vctl and moved this edge by about 10 ps.
* 7x Lmin pmos, so the rising ramp (about 400 ps) puts this edge inside the adjuster's range
* at every corner
xpfr ramp in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfr ramp in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfx fixed ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfx fixed ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* edge select
* merged falls with skew while in is high, and rises with fixed once in is low and skew is reset.
xna1 merged skew vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna2 merged in_n sel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna3 sel fixed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2x nmos width for a two-high pmos stack
xpa1 up skew vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa2 merged in_n up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa3 merged fixed up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output chain
* ck_in is the complement of the input, so that ph0 itself can feed the integrator's inverting input.
xps1 sharp merged vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xns1 sharp merged vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* sized like the third out_buffer stage for about 10 fF
xps2 out sharp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xns2 out sharp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* integrator input and reference
* The amplifier holds sum at half of vdd, so ph0's own average is half of vdd at rest.
* ph0 is compared with half of vdd rather than with its complement, because a complement's
* buffer shortens the high time exactly as ph0's does and hides the buffers' own duty error
* (about 1.5% at ss).
* The three resistors are alike, so their voltage coefficient cancels.
xrin ph0 sum vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
xrup vdd ref vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
xrdn ref vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* integrating amplifier
* unit tail, left on while held so that the release gives no kick
xntl tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide pair, so the virtual ground stays within a few mV while the input current swings
xnia mirror ref tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnib vctl sum tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long mirror for output resistance
xpma mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpmb vctl mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 80 fF, a time constant of about 16 ns with the input resistor
xcint sum vctl sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* mid-scale hold
* A pmos diode carrying the unit current sets vctl, so the control device carries the same
* current at every corner and ck_in, and the logic clock with it, keeps toggling while held.
xphs hold_y hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same size as the control device
xphd vctl vctl hold_y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* copy of the tail, for the unit current
xnhb vctl nbias hold_x vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnds hold_x hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sum shorted to ref while held, so the amplifier is balanced at the release
xnsh sum hold ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsh sum hold_n ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cw1 hold_n vss 1f
cw2 slow vss 1f
cw3 skew vss 1f
cw4 pass vss 0.5f
cw5 merged vss 1f
cw6 tail vss 1f
cw7 mirror vss 1f
cw8 vctl vss 2f
cw9 sum vss 1f
cw10 ref vss 1f
cw11 hold_x vss 0.5f
cw12 sharp vss 1f
cw13 fixed vss 0.5f
cw14 in_n vss 0.5f
cw15 up vss 0.3f
cw16 sel vss 0.3f
cw17 pull vss 0.3f
cw18 hold_y vss 0.3f
cw19 ramp vss 0.5f
.ends
