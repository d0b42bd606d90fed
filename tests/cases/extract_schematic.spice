.subckt demo in out
+ vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4
.ends demo
