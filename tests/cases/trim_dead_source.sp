trim search on a tank whose search source is never switched in
.param trim_code=0
.param trim_ac=0
.subckt board rf_src rf_in
vsearch emf rf_src dc 0 ac 0
rsrc emf rf_in 50
.ends board
.subckt tank rf_in
rtank rf_in lna_out {1k + trim_code * 10}
ctank lna_out 0 1p
.ends tank
.subckt dut rf_in
xcore rf_in tank
.ends dut
vrf rf_src 0 dc 0
xboard rf_src rf_in board
xdut rf_in dut
.include ../../benches/trim.inc
.end
