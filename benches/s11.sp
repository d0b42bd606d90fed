ellwakerx input reflection at 868 MHz
.include ../spice/ellwakerx.spice
.include listening.inc
.include board.inc

vdd vdd 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref chip_reference
xtrim vdd trim0 trim1 trim2 trim_register

ven en 0 {vdd}
vclk clk 0 0

* open-circuit source of 1 V behind the board's 50 ohm. the reference plane is the board end
* of rf_in's bond, so gamma = 2 v(rf_pcb) - 1
vs rf_src 0 dc 0 ac 1
xboard rf_src rf_in ind_tank ind_cold board

xdut vdd 0 rf_in ind_tank ind_cold trim0 trim1 trim2 out en clk iref ready ellwakerx_listening

rload out 0 2meg
cload out 0 10p

.include trim.inc

.control
op
let fs_max = abs(v(xdut.xcore.fs_bias))
if abs(v(xdut.xcore.fs_bb)) > fs_max
  let fs_max = abs(v(xdut.xcore.fs_bb))
end
let ready_frac = v(ready) / v(vdd)
echo "seq_fs_max_v = $&fs_max"
echo "seq_ready_min_frac = $&ready_frac"

* 1 mhz steps from 700 to 1050 mhz, so 868 mhz is a point of the sweep
ac lin 351 700e6 1050e6
let gamma = 2 * v(xboard.rf_pcb) - 1
let s11 = db(gamma)
meas ac s11_db find s11 at=868e6
wrdata s11_sweep.txt s11

* carrier per volt of source at the tank pin and at the amplifier's output
let tank_gain = db(v(ind_tank) / v(xboard.emf))
let lna_out_gain = db(v(xdut.xcore.lna_out) / v(xboard.emf))
meas ac tank_gain_db find tank_gain at=868e6
meas ac lna_out_gain_db find lna_out_gain at=868e6
.endc
.end
