* supply rejection at the 125 khz subcarrier in the selected band, listening, correlator load,
* included by the psrr decks
.include ../spice/ellwakerx.spice
.include listening.inc
.include board.inc

* the reference rail moves with vdd, because the chip's reference hangs from the same supply,
* and so do the trim bits from the chip's register
vdd vdd 0 dc {vdd} ac 1
vref refrail 0 dc {vdd} ac 1
xref refrail iref chip_reference
xregister vdd trim0 trim1 trim2 band chip_register

ven en 0 {vdd}
vclk clk 0 0
xboard 0 rf_in ind_tank ind_cold rf_433 ind_tank_433 ind_cold_433 board

xdut vdd 0 rf_in ind_tank ind_cold trim0 trim1 trim2 out en clk iref ready
+ rf_433 ind_tank_433 ind_cold_433 band ellwakerx_listening

rload out 0 2meg
cload out 0 10p

.include band.inc

.control
op
let fs_max = abs(v(xdut.xcore.fs_bias))
if abs(v(xdut.xcore.fs_bb)) > fs_max
  let fs_max = abs(v(xdut.xcore.fs_bb))
end
let ready_frac = v(ready) / v(vdd)
echo "seq_fs_max_v = $&fs_max"
echo "seq_ready_min_frac = $&ready_frac"

* 17 points, so 125 khz is the ninth
ac lin 17 117e3 133e3
let rejection = db(v(vdd)) - db(v(out))
let points = length(rejection)
let f_mid = real(frequency[8])
if points = 17 & abs(f_mid - 125e3) < 1
  let psrr_db = vecmin(rejection)
  let psrr_db_125k = rejection[8]
  echo "psrr_db = $&psrr_db"
  echo "psrr_db_125k = $&psrr_db_125k"
else
  echo "psrr: the sweep did not give 17 points with 125 khz as the ninth"
end
.endc
