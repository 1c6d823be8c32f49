* Output clock buffer, four inverters tapering up to a 50 fF clock load
.subckt out_buffer in out vdd vss
* first stage kept small: it is the load that every line tap sees
* The NMOS starts the rising output edge on the line's slow tap edge, so its mismatch sets the
* phases' spread. At 0.5/0.15 um it gave 6 to 8 ps rms a buffer, and at 0.8/0.3 um 2.1 to 3.3 ps
* for 1.2 fF more on each tap. Its strength is kept near the old device's, so the buffer keeps
* its duty and the corrector its range.
xp1 a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 a1 in vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18
* Inner stages are small, because with a fanout-2.5 taper they drew as much power as the load.
* The output edge is 3 to 5 ps slower for it (65 ps rising, 49 ps falling, 10 to 90%, at tt
* from a 150 ps input ramp).
xp2 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn2 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp3 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* last stage for the 50 fF clock load
xp4 out a3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn4 out a3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* estimated wire loads
cw1 a1 vss 0.5f
cw2 a2 vss 1f
cw3 a3 vss 2f
.ends
