trim search at 433.92 mhz on a second tank whose best code there is 2, beside a tank at 868 mhz
.control
set carrier = 433.92e6
set lna_out = xdut_433.xcore.lna_out_433
.endc
.include trim_tank.inc
.param tank_best=5
.param tank_433_l={1 / ((2 * 3.14159265 * 433.92e6)**2 * (1p + 2 * 0.1p))}

.subckt tank_433 rf_in
cser rf_in lna_out_433 0.2p
ltank lna_out_433 0 {tank_433_l}
rtank lna_out_433 0 2k
ctank lna_out_433 0 {1p + trim_code * 0.1p - 0.2p}
.ends tank_433

.subckt dut_433 rf_in
xcore rf_in tank_433
.ends dut_433

xdut_433 rf_in dut_433
.end
