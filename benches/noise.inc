* output noise of the selected band, rf inputs terminated in 50 ohm, included by the noise decks
.include ../spice/ellwakerx.spice
.include listening.inc
.include board.inc

* klu gives wrong .noise results here
.option sparse

vdd vdd 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref chip_reference
xregister vdd trim0 trim1 trim2 band chip_register

ven en 0 {vdd}
vclk clk 0 0

vnin rf_src 0 dc 0 ac 1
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

noise v(out) vnin lin 161 117k 133k 1
setplot noise2
let vn = onoise_total * 1e6
echo "vn_out_uvrms = $&vn"
print all > noise_contrib.txt

* density for the datasheet
noise v(out) vnin dec 20 1k 10meg
setplot noise3
wrdata noise_density.txt onoise_spectrum
.endc
