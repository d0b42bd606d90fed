.subckt wur_bbamp det_p det_n out fb nb fs_bb pdb vdd vss

* input pair, 50 um2 each for flicker noise
* nfet_01v8_lvt, because det_p falls to 0.52 v at ff_hot and the tail still needs 0.1 v
xmin1 stage1_ref inn tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xmin2 stage1 det_p tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* tail, 4 ua
xmtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
* pfet_01v8_lvt, because a long pfet_01v8 diode leaves the input pair no drain headroom at
* ss_cold. w/l of 1 keeps its gm, and so its noise, low against the input pair.
xmld1 stage1_ref stage1_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmld2 stage1 stage1_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage, 1.5 ua sink plus the load current
* the wide short pfet_01v8 gives the second pole its gm into 10 pf. w=70 matches its |vgs| to
* the mirror load's at ss_cold, which balances the input pair's drains where they have least
* headroom, and still keeps the mirror load saturated at ff_hot.
xmcs out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.3 ad=20.3 as=20.3 pd=140.58 ps=140.58
xmsink out nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsink2 out nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down hold of the output device
* nb's clamp turns off the tail, the sinks and the buffers but leaves stage1 floating at its
* listening level, where xmcs stays on and drives out for hundreds of microseconds at 85 c.
* xmpd pulls stage1 to vdd while pdb is low, whatever level it held when en fell. hvt and
* l=0.5, as the macro's other pull-ups: off, it leaks about 0.04 pa into stage1 at ff_hot,
* where a minimum pfet_01v8 leaks about 5 na.
xmpd stage1 pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* miller compensation through common-gate buffers
* cc returns into stage1 through xmcg and not onto the output device's gate, so that gate stays
* with vdd and the output stage keeps its supply rejection above the dominant pole. xmcgr and
* its sink load stage1_ref alike to keep the mirror balanced. the sinks run at about 0.6 ua,
* because the buffer's gm over cc sets the damping of the poles above the crossover, and below
* about 0.5 ua those poles peak the band-pass near 2 mhz.
xmcg stage1 nb comp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcgs comp nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcgr stage1_ref nb comp_ref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrefs comp_ref nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcc comp out sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* neutralization
* xcn gives stage1_ref the output device's gate-drain capacitance, so that the mirror cancels
* the ripple current that this capacitance draws from stage1
xcn stage1_ref out sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* feedback network
* r1 plus the replica's 23 to 25 kohm sets the gain with r2, and with c1 a recovery time
* constant of 2.7 to 3.8 us over the corners. r2 runs from fb, joined to out above this cell,
* so that the loop can be opened on the drawn cell.
xr2a fb r2a vss sky130_fd_pr__res_high_po_0p35 l=50
xr2b r2a r2b vss sky130_fd_pr__res_high_po_0p35 l=50
xr2c r2b r2c vss sky130_fd_pr__res_high_po_0p35 l=50
xr2d r2c r2d vss sky130_fd_pr__res_high_po_0p35 l=50
xr2e r2d r2e vss sky130_fd_pr__res_high_po_0p35 l=50
xr2f r2e r2f vss sky130_fd_pr__res_high_po_0p35 l=50
xr2g r2f r2g vss sky130_fd_pr__res_high_po_0p35 l=50
xr2h r2g inn vss sky130_fd_pr__res_high_po_0p35 l=50
xr1 inn hold vss sky130_fd_pr__res_high_po_0p35 l=20

* c1, 68 pf in 25 equal units
* bottom plates on det_n, the replica's low-impedance output, where their 0.45 pf to
* substrate only adds to the replica's own output capacitor
xc1 hold det_n sky130_fd_pr__cap_mim_m3_1 w=37 l=37 m=25

* fast-settle hold
* a transmission gate shorts r1 while fs_bb is high. half-size dummies on both sides take back
* the channel charge and the gate feedthrough at release.
xinv_p fs_bb_n fs_bb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n fs_bb_n fs_bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswn hold fs_bb inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswp hold fs_bb_n inn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmn_hold hold fs_bb_n hold vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdmp_hold hold fs_bb hold vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdmn_inn inn fs_bb_n inn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdmp_inn inn fs_bb inn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends wur_bbamp
