* parallel tank whose capacitance steps 0.1 pF a code, resonant at 868 mhz at the code
* tank_best, behind a 50 ohm source whose search source the trim search switches in
.param trim_code=0
.param trim_ac=0
.param tank_best=5
.param tank_l={1 / ((2 * 3.14159265 * 868e6)**2 * (1p + tank_best * 0.1p))}

.subckt board rf_src rf_in
vsearch emf rf_src dc 0 ac {trim_ac}
rsrc emf rf_in 50
.ends board

.subckt tank rf_in
cser rf_in lna_out 0.2p
ltank lna_out 0 {tank_l}
rtank lna_out 0 2k
ctank lna_out 0 {1p + trim_code * 0.1p - 0.2p}
.ends tank

.subckt dut rf_in
xcore rf_in tank
.ends dut

vrf rf_src 0 dc 0
xboard rf_src rf_in board
xdut rf_in dut

.include ../../benches/trim.inc
