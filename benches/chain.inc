* receive chain at the power prf_dbm and the time step of the .tran line, both set by the deck
* that includes this
.include ../spice/ellwakerx.spice
.include listening.inc
.include board.inc

.param vpk={sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}

* supplies and the chip's reference
vdd vdd 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref chip_reference
xregister vdd trim0 trim1 trim2 band chip_register

* control
ven en_src 0 {vdd}
ren en_src en 1k
* clock edges stay clear of the keying edges, because a clock edge on top of a keying edge
* once stopped the run with a time step too small
vclk clk_src 0 pulse(0 {vdd} 0.25u 10n 10n 490n 1u)
rclk clk_src clk 500

* carrier keyed by a 125 kHz square wave with 50 ns edges, behind the board's 50 ohm
venv env 0 pulse(0 1 2u 50n 50n 3.95u 8u)
brf rf_src 0 v = {vpk} * v(env) * sin(2 * pi * {carrier} * time)
xboard rf_src rf_in ind_tank ind_cold rf_433 ind_tank_433 ind_cold_433 board

xdut vdd 0 rf_in ind_tank ind_cold trim0 trim1 trim2 out en clk iref ready
+ rf_433 ind_tank_433 ind_cold_433 band ellwakerx_listening

* correlator load
rload out 0 2meg
cload out 0 10p

.save v(vdd) v(out) v(ready) v(xdut.xcore.fs_bias) v(xdut.xcore.fs_bb)
.include band.inc
.include trim.inc

.control
if $?chain_noise
  * output noise of the same circuit and sample before the transient, for the signal-to-noise
  * figure. the deck's save list is restored for the transient
  delete all
  noise v(out) vnref lin 161 117k 133k 1
  setplot noise2
  let vn = onoise_total * 1e6
  echo "vn_out_uvrms = $&vn"
  echo "$&vn" > chain_noise.txt
  save v(vdd) v(out) v(ready) v(xdut.xcore.fs_bias) v(xdut.xcore.fs_bb)
end
run
let fs_bias_level = abs(v(xdut.xcore.fs_bias))
let fs_bb_level = abs(v(xdut.xcore.fs_bb))
meas tran fs_bias_max max fs_bias_level
meas tran fs_bb_max max fs_bb_level
meas tran ready_min min v(ready)
let fs_max = fs_bias_max
if fs_bb_max > fs_max
  let fs_max = fs_bb_max
end
let ready_frac = ready_min / v(vdd)[0]
echo "seq_fs_max_v = $&fs_max"
echo "seq_ready_min_frac = $&ready_frac"
* times to 16 digits, because the steps just after a breakpoint can be shorter than the last
* digit of a 10-digit print
set numdgt=15
wrdata chain_out.txt v(out)
.endc
