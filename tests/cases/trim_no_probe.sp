trim search on a deck without lna_out
.param trim_code=0
.param trim_ac=0
.subckt board rf_src rf_in
vsearch emf rf_src dc 0 ac {trim_ac}
rsrc emf rf_in 50
.ends board
vrf rf_src 0 dc 0
xboard rf_src rf_in board
rload rf_in 0 {50 + trim_code}
.include ../../benches/trim.inc
.end
