* a cut-down netlist of the macro's noise run, written for the budget script's test
.subckt wur_det lna_out vb det_p det_n pb vdd vss
X0 det_p pb a_1_ vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2 m=32
X1 vss a_9_ det_p det_p sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X2 det_n pb a_2_ vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2 m=32
X5 vss vb det_n det_n sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5 m=2
X8 vdd a_1_ vss sky130_fd_pr__res_high_po_0p35 l=95
X9 lna_out a_9_ sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X13 a_9_ vb vss sky130_fd_pr__res_high_po_0p35 l=20
X14 vdd a_2_ vss sky130_fd_pr__res_high_po_0p35 l=95
.ends wur_det
.subckt wur_bbamp det_p det_n out fb nb fs_bb vdd vss
X9 a_s1_ det_p a_t_ vss sky130_fd_pr__nfet_01v8_lvt ad=1.8125 pd=12.79 as=1.8125 ps=12.79 w=12.5 l=1 m=4
X33 a_r_ a_inn_ a_t_ vss sky130_fd_pr__nfet_01v8_lvt ad=1.8125 pd=12.79 as=1.8125 ps=12.79 w=12.5 l=1 m=4
X24 vss nb a_t_ vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2 m=4
X5 vdd a_r_ a_s1_ vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X16 a_c_ nb vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=8 m=2
X41 out nb vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X2 vdd a_s1_ out vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3 m=14
X15 a_h_ a_inn_ vss sky130_fd_pr__res_high_po_0p35 l=20
X1 a_inn_ fb vss sky130_fd_pr__res_high_po_0p35 l=50
.ends wur_bbamp
