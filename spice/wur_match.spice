* cser sets the series capacitor's side and unit the trim capacitors' side, 17.14 and 5 um for
* 868 mhz, 22 and 6.5 um for 433 mhz. there the board's inductor is 104 nh, the tank's
* resistance about 2.8 kohm and its capacitance about 40% larger, so the same spread over
* corners needs larger trim steps
.subckt wur_match rf_in lna_in ind_cold trim0 trim1 trim2 vdd vss cser=17.14 unit=5

* rf_in pad and esd clamp estimate, 250 fF of n+ to p-well junction
* a junction rather than mim, so it follows the fet corner as the clamp does
xesd_rf vss rf_in sky130_fd_pr__diode_pw2nd_05v5 area={185*pad_scale} perim={54*pad_scale}

* series coupling
xcser lna_in rf_in sky130_fd_pr__cap_mim_m3_1 w={cser} l={cser}

* tank pin, where the off-chip inductor meets the amplifier input
* each of its two clamps keeps rf_in's 54 um of junction edge, which carries the esd current,
* as two 0.5 um stripes, so only 13 um2 of junction area is left: every 100 fF here costs about
* 1 dB of output. both clamps are estimated as one n+ to p-well junction of their summed size,
* as rf_in's clamp is, which reads a little high for the p+ one. the pad is 60 um square of met5.
xesd_tank vss lna_in sky130_fd_pr__diode_pw2nd_05v5 area={26*pad_scale} perim={108*pad_scale}
cpad_tank lna_in vss {32f*pad_scale}

* tank trim
xtrim lna_in trim0 trim1 trim2 vss wur_match_trim unit={unit}

* cold pin of the inductor, on the 20 pF dc block so that lna_in keeps the bias that rf sets
xesd_cold vss ind_cold sky130_fd_pr__diode_pw2nd_05v5 area={185*pad_scale} perim={54*pad_scale}
xcblk1 ind_cold vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcblk2 ind_cold vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

.ends wur_match

* binary-weighted capacitors switched to vss
* bottom plates on the switch side, so the tank sees only the top plates
.subckt wur_match_trim lna_in trim0 trim1 trim2 vss unit=5
xc0 lna_in s0 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xc1 lna_in s1 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=2
xc2 lna_in s2 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit} m=4
xs0 s0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
xs1 s1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 m=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
xs2 s2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 m=4 ad=1.16 as=2.32 pd=4.58 ps=9.16
.ends wur_match_trim
