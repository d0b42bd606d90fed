* input reflection of the selected band, included by the s11 decks
.include ../spice/ellwakerx.spice
.include listening.inc
.include board.inc

vdd vdd 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref chip_reference
xregister vdd trim0 trim1 trim2 band chip_register

ven en 0 {vdd}
vclk clk 0 0

* open-circuit source of 1 V behind the board's 50 ohm. the reference plane is the board end
* of rf_in's bond, so gamma = 2 v(rf_pcb) - 1
vs rf_src 0 dc 0 ac 1
xboard rf_src rf_in ind_tank ind_cold rf_433 ind_tank_433 ind_cold_433 board

xdut vdd 0 rf_in ind_tank ind_cold trim0 trim1 trim2 out en clk iref ready
+ rf_433 ind_tank_433 ind_cold_433 band ellwakerx_listening

rload out 0 2meg
cload out 0 10p

.include band.inc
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

* 351 points, so the carrier is a point of the sweep (1 mhz steps at 868 mhz, 0.5 mhz at 433)
ac lin 351 $sweep_start $sweep_stop
let gamma = 2 * v($rf_pcb) - 1
let s11 = db(gamma)
meas ac s11_db find s11 at=$carrier
wrdata s11_sweep.txt s11

* carrier per volt of source at the tank pin and at the amplifier's output
let tank_gain = db(v($tank) / v(xboard.emf))
let lna_out_gain = db(v($lna_out) / v(xboard.emf))
meas ac tank_gain_db find tank_gain at=$carrier
meas ac lna_out_gain_db find lna_out_gain at=$carrier
.endc
