* power-down current in the selected band, en low, clock running, included by the pd decks
.include ../spice/ellwakerx.spice
.include board.inc

vdd vdd 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref_chip chip_reference
vmeter iref_chip iref 0
xregister vdd trim0 trim1 trim2 band chip_register

ven en 0 0
vclk clk_src 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
rclk clk_src clk 500
xboard 0 rf_in ind_tank ind_cold rf_433 ind_tank_433 ind_cold_433 board

xdut vdd 0 rf_in ind_tank ind_cold trim0 trim1 trim2 out en clk iref ready
+ rf_433 ind_tank_433 ind_cold_433 band ellwakerx

rload out 0 2meg
cload out 0 10p

.ic v(xdut.vdd_seq)=0

.save v(vdd) i(vdd) i(vmeter) v(iref) v(xdut.xcore.nb) v(ready)
.tran 10n 20u

.include band.inc

.control
run
meas tran idd_avg avg i(vdd) from=5u to=20u
let idd_pd_na = -idd_avg * 1e9
echo "idd_pd_na = $&idd_pd_na"
meas tran iref_avg avg i(vmeter) from=5u to=20u
let iref_pd_na = iref_avg * 1e9
echo "iref_pd_na = $&iref_pd_na"
meas tran ready_max max v(ready)
echo "ready_pd_max_v = $&ready_max"

* the opened iref switch, a 1.8 v device, against the reference's compliance
let switch_v = abs(v(iref) - v(xdut.xcore.nb))
meas tran switch_max max switch_v
echo "iref_switch_max_v = $&switch_max"
.endc
