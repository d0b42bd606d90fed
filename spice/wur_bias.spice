.subckt wur_bias iref nb pb vb pd pdb fs_bias vdd vss

* reference input, opened in power-down
* the chip's source holds the opened pin at vdd, so the switch's gate edge would lift it above
* vdd; a half-size dummy on pd takes the feedthrough back
xmsw iref pdb nb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmswdm iref pd iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos line, 0.25 uA per w=4 l=2 unit
* the diode is four units and every mirror is built of the same units, because the kit bins
* widths and a single wide pfet mirrors 20 to 25% off. the line runs at 1 uA so that its
* 8 pF of mirror gates charges from vdd in under 10 us at ss_cold without a fast-settle boost,
* whose release would step det_p and det_n by hundreds of microvolts.
* the cascode holds the line's current as pb moves with vdd, so that pb follows supply ripple.
* xmnp is w=4.4 because the cascode leaves its drain near 0.15 v, where a w=4 unit mirrors
* about 9% low.
xmnp pbc nb vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38
xmnpc pb nb pbc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpref pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ripple feed for pb
* pb's wiring and gate-drain capacitance to quiet nodes (about 170 fF) draws a ripple current
* that the diode would otherwise supply, so that pb lags vdd by 0.6% at 125 kHz. xcinj takes
* the same current off the cascode instead.
xcinj vdd pbc sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* quiet detector bias at 0.25 uA
* lvt diode keeps vb near 0.45 V so the detector pmos and its source fit at ss_cold
* vb reaches det_p and det_n alike, and the band-pass passes that to out at unity gain, so its
* source is degenerated (eight units and about 0.1 v across xrvbs) and cascoded against vdd
xrvbs vdd svb vss sky130_fd_pr__res_high_po_0p35 l=380
xmpvb cvbs pb svb vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpvbc vraw pb cvbs vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvb vraw vraw vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vb filter, 800 kHz
* vb noise reaches the detector and the replica gates alike and cancels in det_p - det_n.
* the capacitor is there to hold the foot of rg at ac ground at 868 MHz, because carrier
* on vb would reach the replica and cancel the detected envelope; fs_bias shorts the resistor
xrvb vraw vb vss sky130_fd_pr__res_high_po_0p35 l=90
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xmvbfs vraw fs_bias vb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvbdm vb fsb vb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* local fs_bias inverter for the dummy
xmfsp fsb fs_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfsn fsb fs_bias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps
xmnbpd nb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpbpd pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvbpd vraw pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvbpd2 vb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends wur_bias
