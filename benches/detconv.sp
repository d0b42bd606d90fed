ellwakerx front-end conversion, det_p - det_n for a cw carrier at 868 MHz
.include blocks.inc
.include ../spice/ellwakerx.spice
.include listening.inc
.include board.inc

.param prf_dbm=-55
.param vpk={sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}

vdd vdd 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref chip_reference
xtrim vdd trim0 trim1 trim2 trim_register

ven en 0 {vdd}
vclk clk 0 0

* carrier from the operating point on, behind 50 ohm
brf rf_src 0 v = {vpk} * sin(2 * pi * 868e6 * time)
xboard rf_src rf_in ind_tank ind_cold board

xdut vdd 0 rf_in ind_tank ind_cold trim0 trim1 trim2 out en clk iref ready ellwakerx_listening

* correlator load
rload out 0 2meg
cload out 0 10p

.save v(xdut.xcore.det_p) v(xdut.xcore.det_n) v(xdut.xcore.fs_bias) v(xdut.xcore.fs_bb) v(ready) v(vdd)
* the band-pass pulls det_n while c1 recharges after the carrier starts (about 3 us), so the
* shift is read over the last 2 us of 15 us
.tran 40p 15u 0 40p

.include trim.inc

.control
* the operating point's plot is gone after the transient, so its level is kept as text
op
let quiet = v(xdut.xcore.det_p) - v(xdut.xcore.det_n)
set quiet_text = "$&quiet"
run
let quiet_v = $quiet_text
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

let detected = v(xdut.xcore.det_p) - v(xdut.xcore.det_n)
meas tran late avg detected from=13u to=15u
meas tran early avg detected from=11u to=13u
* a pmos follower's source falls with the carrier, so the conversion is printed as a drop
let det_drop_uv = (quiet_v - late) * 1e6
let det_drift_uv = (late - early) * 1e6
echo "det_drop_uv = $&det_drop_uv"
echo "det_drift_uv = $&det_drift_uv"
.endc
.end
