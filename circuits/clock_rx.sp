* Forwarded clock receiver, self-biased complementary amplifier and inverter
.subckt clock_rx clk_p clk_n out vdd vss

* nmos input pair and tail
* pairs at Lmin for speed, the tails twice the pair width
xn1 bias clk_n tail_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 amp clk_p tail_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt tail_n bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos input pair and tail
* twice the nmos widths for equal strength
xp1 bias clk_n tail_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 amp clk_p tail_p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt tail_p bias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output inverter
xpo out amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno out amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw1 bias vss 1f
cw2 amp vss 1f
cw3 tail_n vss 1f
cw4 tail_p vss 1f
.ends
