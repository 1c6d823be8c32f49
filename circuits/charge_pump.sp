* Current-steering charge pump with a replica servo and the loop capacitor on vctrl
.subckt charge_pump up up_n dn dn_n hold preset nbias vctrl vdd vss

* Icp is set in steps of 20 uA, the replica's current. Each step is four
* up source units (xpsrc*, 5 uA each), two dn sink units (xnsink*, 10 uA
* each), one unit in each cascode and one switch unit in each of the eight
* steering switches. The loop capacitor is set by the count of 0.35 pF
* units (xcloop*).

* tail bias, 5 uA a unit
xnref pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpref1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* up source, 12 units on the servo gate
* half the unit current keeps the source out of triode with vctrl at 1.3 V and vdd at 1.71 V
xpsrc1 source_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc2 source_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc3 source_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc4 source_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc5 source_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc6 source_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc7 source_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc8 source_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc9 source_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc10 source_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc11 source_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsrc12 source_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* up cascode, one unit a step
* The cascode keeps the source array's drain capacitance off the steered
* node, which must settle well inside the 125 ps minimum pulse.
xpcas1 source pcas source_deep vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas2 source pcas source_deep vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas3 source pcas source_deep vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dn sink, 6 units
xnsink1 sink_deep nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink2 sink_deep nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink3 sink_deep nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink4 sink_deep nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink5 sink_deep nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsink6 sink_deep nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dn cascode, one unit a step
xncas1 sink ncas sink_deep vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas2 sink ncas sink_deep vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas3 sink ncas sink_deep vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias, 5 uA each
* Each diode runs at six to nine times its cascode's current density, which
* leaves 0.2 to 0.4 V across the arrays over the corners.
xnpcas pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpncas ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnncas ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* replica branch, one step
* Its switches are always on, so its up source sees the same drain voltage
* as the pump's while the servo holds rep at vctrl.
* A resistor ties rep to vctrl, so rep follows every step of vctrl by itself
* and the servo only trims the static mismatch. When the servo had to move rep
* through a Miller capacitor, the up current rose while vctrl rose and fell
* while it fell, which gave the loop a memory of its own.
xprep1 rep_src_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep2 rep_src_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep3 rep_src_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprep4 rep_src_deep pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprepcas rep_src pcas rep_src_deep vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrepsw_up rep_src vdd rep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprepsw_up rep_src vss rep vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrepsw_dn rep vdd rep_snk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprepsw_dn rep vss rep_snk vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrepcas rep_snk ncas rep_snk_deep vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrep1 rep_snk_deep nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrep2 rep_snk_deep nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* servo amplifier, rep against vctrl onto pgate
* Every input pair current reaches pgate through a mirror, so pgate can sit
* anywhere in the range that the up source needs whatever vctrl is.
* Narrow tails run each half at about 2.5 uA, which keeps the
* servo slow against the large pgate load.
xnstail_n stail_n nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnsin_r sdiode_a rep stail_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsin_v sdiode_b vctrl stail_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsdiode_a sdiode_a sdiode_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsdiode_b sdiode_b sdiode_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpstail_p stail_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* minimum length and body on the tail: a long PMOS needs about 1.2 V of gate drive
xpsin_r sdiode_c rep stail_p stail_p sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsin_v sdiode_d vctrl stail_p stail_p sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsdiode_c sdiode_c sdiode_c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnsdiode_d sdiode_d sdiode_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* folds that turn the vctrl-side currents round
xpsfold_b sdiode_f sdiode_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsdiode_f sdiode_f sdiode_f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnsfold_d sdiode_e sdiode_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpsdiode_e sdiode_e sdiode_e vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output mirrors
xpsout_a pgate sdiode_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpsout_e pgate sdiode_e vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsout_c pgate sdiode_c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnsout_f pgate sdiode_f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* replica load to vctrl, about 12 kohm with its switch
* Low enough to put the pole at rep far above the servo's crossover, which
* the gate load on pgate sets. By our estimate the replica still has a gain
* of about 2 from pgate to rep through it.
xrrep rep rep_tie vss sky130_fd_pr__res_high_po_0p35 l=11

* replica load to the dummy node in hold
* The servo leaves rep a fraction of a mV from vctrl, and through the resistor
* that moved a held vctrl by tens of mV a microsecond. In hold the resistor
* ends on the dummy node, which takes the servo's residual, so the only paths
* left on vctrl are switches with a few mV across them.
* The switch adds 0.4 to 2 kohm over the range to a shorter resistor, so the tie
* stays within 11% of 12 kohm and adds 8 fF to vctrl. NMOS wider than PMOS,
* because the PMOS junctions on vctrl leak more at 125 C.
xnrtie_v rep_tie hold_n vctrl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xprtie_v rep_tie hold vctrl vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnrtie_d rep_tie hold dummy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprtie_d rep_tie hold_n dummy vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold and preset inverters
xphold hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnhold hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xppre preset_n preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnpre preset_n preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* up gates, up_on_n = nand(up, hold_n) and up_on = nor(up_n, hold)
* Each output drives one gate of both steering switches directly, with no
* buffer between. The minimum pulse is only about five gate delays long, and
* every added stage reshaped it differently at the on and off switches.
* The wide series PMOS of the nor sets its rising edge level with the nand.
xpupa up_on_n up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpupb up_on_n hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnupa up_on_n up up_nand vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnupb up_nand hold_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpupc up_nor hold vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xpupd up_on up_n up_nor vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xnupc up_on up_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnupd up_on hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dn gates, same as the up gates
xpdna dn_on_n dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdnb dn_on_n hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndna dn_on_n dn dn_nand vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndnb dn_nand hold_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdnc dn_nor hold vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xpdnd dn_on dn_n dn_nor vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xndnc dn_on dn_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndnd dn_on hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* up steering, three switch units on each side
* on and off switches equal, so both paths drop the same voltage
xnupon1 source up_on vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnupon2 source up_on vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnupon3 source up_on vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpupon1 source up_on_n vctrl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpupon2 source up_on_n vctrl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpupon3 source up_on_n vctrl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnupoff1 source up_on_n dummy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnupoff2 source up_on_n dummy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnupoff3 source up_on_n dummy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpupoff1 source up_on dummy vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpupoff2 source up_on dummy vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpupoff3 source up_on dummy vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dn steering, three switch units on each side
xndnon1 vctrl dn_on sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndnon2 vctrl dn_on sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndnon3 vctrl dn_on sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdnon1 vctrl dn_on_n sink vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdnon2 vctrl dn_on_n sink vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdnon3 vctrl dn_on_n sink vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndnoff1 dummy dn_on_n sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndnoff2 dummy dn_on_n sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndnoff3 dummy dn_on_n sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdnoff1 dummy dn_on sink vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdnoff2 dummy dn_on sink vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdnoff3 dummy dn_on sink vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dummy node buffer
* A single stage whose only high-impedance node is the dummy node, so the
* reservoir is its compensation and it cannot ring. Both drains of each
* input pair sit on diodes, which keeps the short input devices free of a
* drain-induced offset, and every current reaches the dummy node through a
* mirror. The NMOS and PMOS input halves together cover the control range,
* since either pair alone starves at one end of it.
xntail_n tail_n nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum length: lowest threshold for the bottom of the range
xnin_v diode_a vctrl tail_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnin_d diode_b dummy tail_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpdiode_a diode_a diode_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode_b diode_b diode_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptail_p1 tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptail_p2 tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* minimum length and body on the tail: a long PMOS needs about 1.2 V of gate drive
xpin_v diode_c vctrl tail_p tail_p sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpin_d diode_d dummy tail_p tail_p sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xndiode_c diode_c diode_c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xndiode_d diode_d diode_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* folds that turn the dummy-side currents round
xpfold_b diode_f diode_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndiode_f diode_f diode_f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnfold_d diode_e diode_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdiode_e diode_e diode_e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output mirrors
xpout_a dummy diode_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpout_e dummy diode_e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout_c dummy diode_c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnout_f dummy diode_f vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reservoir and compensation, about 0.1 pF
* Short mirrors and a small reservoir keep the dummy node close behind vctrl,
* about 0.85 ns behind a 20 mV/ns ramp at tt and 1.4 ns at ss. With 2 um
* mirrors and 0.25 pF it lagged by 2.5 to 3.3 ns, and the steered nodes
* carried that lag onto vctrl at every turn.
xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* preset divider, 0.6 vdd from six units over four
* Header and footer switch the divider, and a transmission gate joins its tap to vctrl, so all see a
* full gate drive wherever vctrl is. It is about 1 kohm, twice the units of one loop capacitor's
* divider, which settles the two capacitors within the 20 ns preset from either end of the range,
* and draws about 0.4 mA only while preset is asserted.
xpdiv divtop preset_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrdiv_top1 divtop divmid vss sky130_fd_pr__res_high_po_0p35 l=8
xrdiv_top2 divtop divmid vss sky130_fd_pr__res_high_po_0p35 l=8
xrdiv_top3 divtop divmid vss sky130_fd_pr__res_high_po_0p35 l=8
xrdiv_top4 divtop divmid vss sky130_fd_pr__res_high_po_0p35 l=8
xrdiv_top5 divtop divmid vss sky130_fd_pr__res_high_po_0p35 l=8
xrdiv_top6 divtop divmid vss sky130_fd_pr__res_high_po_0p35 l=8
xrdiv_bot1 divmid divbot vss sky130_fd_pr__res_high_po_0p35 l=8
xrdiv_bot2 divmid divbot vss sky130_fd_pr__res_high_po_0p35 l=8
xrdiv_bot3 divmid divbot vss sky130_fd_pr__res_high_po_0p35 l=8
xrdiv_bot4 divmid divbot vss sky130_fd_pr__res_high_po_0p35 l=8
xndiv divbot preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* divider to the dummy node outside preset
* The off header leaks through the divider onto vctrl, 0.16 nA at tt and
* 0.35 uA at ff and 125 C, which a held vctrl integrates. Outside preset the
* divider therefore ends on the dummy node, and vctrl sees only a switch with
* a few mV across it.
* equal halves, which brings the net junction leakage on vctrl within
* 6 pA from 0.6 to 1.2 V at 125 C
xndiv_v divmid preset vctrl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpdiv_v divmid preset_n vctrl vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xndiv_d divmid preset_n dummy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdiv_d divmid preset dummy vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* loop capacitor, two units of about 0.35 pF
* The pump gives about 90 uA of charge a ps near lock, and the line answers a vctrl step over
* three to four edges, so the loop needs Icp/C of about 0.08 to 0.15 V/ns for under 5% overshoot
* and 15 to 50 MHz at every corner (model bench). Two units give about 0.12 V/ns.
xcloop1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xcloop2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* estimated wire loads
cw1 pgate vss 3f
cw2 source vss 1f
cw3 sink vss 1f
cw4 source_deep vss 2f
cw5 sink_deep vss 2f
cw6 rep_src_deep vss 1f
cw7 rep_snk_deep vss 1f
cw8 pcas vss 1f
cw9 ncas vss 1f
cw10 hold_n vss 1f
cw11 preset_n vss 1f
cw12 up_on vss 2f
cw13 up_on_n vss 2f
cw14 dn_on vss 2f
cw15 dn_on_n vss 2f
cw16 up_nand vss 0.5f
cw17 up_nor vss 0.5f
cw18 dn_nand vss 0.5f
cw19 dn_nor vss 0.5f
cw20 dummy vss 2f
cw21 tail_n vss 1f
cw22 diode_a vss 0.5f
cw23 tail_p vss 1f
cw24 diode_b vss 0.5f
cw25 diode_c vss 0.5f
cw26 diode_d vss 0.5f
cw27 diode_e vss 0.5f
cw28 diode_f vss 0.5f
cw29 pbias vss 1f
cw30 divtop vss 0.5f
cw31 divbot vss 0.5f
cw32 rep_src vss 1f
cw33 rep vss 1f
cw34 rep_snk vss 1f
cw35 stail_n vss 0.5f
cw36 stail_p vss 0.5f
cw37 sdiode_a vss 0.5f
cw38 sdiode_b vss 0.5f
cw39 sdiode_c vss 0.5f
cw40 sdiode_d vss 0.5f
cw41 sdiode_e vss 0.5f
cw42 sdiode_f vss 0.5f
cw43 rep_tie vss 0.5f
cw44 divmid vss 0.5f
.ends
