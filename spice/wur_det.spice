.subckt wur_det lna_out vb det_p det_n pb vdd vss

* carrier coupling, 40 mhz high-pass
* rg stays near 22 kohm. a lower rg is quieter but loads the 3 kohm rf source and costs more
* conversion than it saves in noise.
xcc lna_out gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrg gate vb vss sky130_fd_pr__res_high_po_0p35 l=20

* followers, one detector unit and two replica units
* pfet_01v8_lvt, because a long pfet_01v8 needs about 1 v of |vgs| and then vb, the follower and
* its source do not fit in 1.62 v at ss_cold. l=0.5 rather than 0.35 lifts det_p for the op-amp
* tail at ff_hot. w=10 rather than 20 halves the follower's capacitance on the gate, where each
* femtofarad costs about 0.4 db of output once the layout's own is added, and keeps w/l at 20,
* still near weak inversion at 1 ua.
xmdet vss gate det_p det_p sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrep1 vss vb det_n det_n sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrep2 vss vb det_n det_n sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
* xcrep is sized so that det_n, with its extracted wiring (about 170 ff) and the 486 ff of c1's
* bottom plates in wur_bbamp, stays at 2.1 times det_p with its wiring (about 121 ff)
xcdet det_p vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcrep det_n vss sky130_fd_pr__cap_mim_m3_1 w=28.65 l=28.65

.ends wur_det
