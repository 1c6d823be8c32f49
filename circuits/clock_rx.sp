* Forwarded clock receiver, self-biased complementary amplifier and inverter behind coupling capacitors
.subckt clock_rx clk_p clk_n out vdd vss

* input coupling
* Coupling makes the duty independent of the input common mode, which otherwise left one pair nearly off.
* bottom plates on the pad side, where the source drives them
xccp in_p clk_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xccn in_n clk_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* about 50 kohm, 10 ns with the coupling capacitor
xrbp in_p mid_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.75
xrbn in_n mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.75

* mid-supply bias, about 4.5 uA
* in_p rests about 12 mV below in_n, so that out sits low when the clock stops. With equal inputs
* the amplifier rests at its trip point and out at a mid level that the corrector would take.
* A larger offset pulls the duty down at small swings.
xrmu vdd mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
xroff mid mid_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.5
xrmd mid_p vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=35
xcmid mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* nmos input pair and tail
* pairs at Lmin for speed, the tails twice the pair width
* Half the first widths, which took a third of the receiver's power and moved its duty by under 1%.
xn1 bias in_n tail_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 amp in_p tail_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt tail_n bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos input pair and tail
* Low-threshold devices, because the plain pmos threshold nears 1 V at ss and -40 C, where with the
* nmos threshold it took the whole 1.71 V and the amplifier passed no clock. Lmin of the kit's device.
xp1 bias in_n tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 amp in_p tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt tail_p bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output inverter
* trip point low, near the middle of the amplifier's slower rising ramp
xpo out amp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xno out amp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* estimated wire loads
cw1 bias vss 1f
cw2 amp vss 1f
cw3 tail_n vss 1f
cw4 tail_p vss 1f
cw5 in_p vss 2f
cw6 in_n vss 2f
cw7 mid vss 1f
cw8 mid_p vss 0.5f
.ends
