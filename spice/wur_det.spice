.subckt wur_det lna_out lna_out_433 vb det_p det_n pb sel_868 sel_433 vdd vss

* carrier coupling, 40 mhz high-pass, one per band
* rg stays near 22 kohm. a lower rg is quieter but loads the 3 kohm rf source and costs more
* conversion than it saves in noise.
xcc lna_out gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrg gate rg_foot vss sky130_fd_pr__res_high_po_0p35 l=20
xcc_433 lna_out_433 gate_433 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrg_433 gate_433 rg_foot_433 vss sky130_fd_pr__res_high_po_0p35 l=20

* band switches at the foot of rg, where the carrier is already grounded by vb's capacitor
* the selected band's rg returns to vb and the idle one's to vdd, which cuts its follower off.
* no current flows in the pass devices, so they add only their channel's thermal noise, 3 to 6%
* of rg's. the pull-ups are long hvt devices, because a short one leaks about 20 na into vb at
* ff_hot, which lifts vb and carries supply ripple onto it
xrgon rg_foot sel_868 vb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgoff rg_foot sel_868 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrgon_433 rg_foot_433 sel_433 vb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgoff_433 rg_foot_433 sel_433 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* followers, one detector unit per band and two replica units
* pfet_01v8_lvt, because a long pfet_01v8 needs about 1 v of |vgs| and then vb, the follower and
* its source do not fit in 1.62 v at ss_cold. l=0.5 rather than 0.35 lifts det_p for the op-amp
* tail at ff_hot. w=10 rather than 20 halves the follower's capacitance on the gate, where each
* femtofarad costs about 0.4 db of output once the layout's own is added, and keeps w/l at 20,
* still near weak inversion at 1 ua.
xmdet vss gate det_p det_p sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdet_433 vss gate_433 det_p det_p sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrep1 vss vb det_n det_n sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrep2 vss vb det_n det_n sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* held-off twins on det_n
* the idle follower's gate sits at vdd over its own well, tens of ff of accumulated channel
* that couples supply ripple into det_p, and the selected band's pass device couples a little
* more into vb. two units with their gates on vdd put the like on det_n, whose impedance is
* half. w=12.5 rather than 10 also takes out the share that the band-pass passes from det_p
* alone
xmoff1 vss vdd det_n det_n sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
xmoff2 vss vdd det_n det_n sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58

* degenerated current sources, 1 ua per instance
* the wide source runs from the undegenerated pb, so about 0.1 v drops across its resistor and
* its noise current falls well below 2qi. the current then follows u_t over r, which keeps the
* replica's output resistance in step with r1 and r2 and the band-pass gain flat over corners.
* w=4 units, because a single wide pfet_01v8 mirrors about 25% low.
xrsdet vdd sdet vss sky130_fd_pr__res_high_po_0p35 l=95
xrsrep1 vdd srep1 vss sky130_fd_pr__res_high_po_0p35 l=95
xrsrep2 vdd srep2 vss sky130_fd_pr__res_high_po_0p35 l=95
xsdet det_p pb sdet vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrep1 det_n pb srep1 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrep2 det_n pb srep2 vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output capacitors
* both branches get the same corner, near 3 mhz, so the noise of vb and pb cancels in the
* band-pass. 1 pf still holds the detector source against the carrier on its gate.
* xcrep is sized so that det_n stays at 2.1 times det_p. det_n carries its extracted wiring and
* n-wells (about 179 ff), its junctions at tt (119 ff) and the 486 ff of c1's bottom plates in
* wur_bbamp. det_p carries its wiring and n-wells (about 125 ff) and junctions (59 ff)
xcdet det_p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcrep det_n vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7

.ends wur_det
