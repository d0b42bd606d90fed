ellwakerx front-end conversion, det_p against vb for a cw carrier at 868 MHz
.include blocks.inc
.include ../spice/ellwakerx.spice
.include listening.inc
.include board.inc

.param prf_dbm=-55
.param vpk={sqrt(8*50*1e-3*pwr(10, prf_dbm/10))}

vdd vdd 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref chip_reference
xregister vdd trim0 trim1 trim2 band chip_register

ven en 0 {vdd}
vclk clk 0 0

* carrier from the operating point on, behind 50 ohm
brf rf_src 0 v = {vpk} * sin(2 * pi * 868e6 * time)
xboard rf_src rf_in ind_tank ind_cold rf_433 ind_tank_433 ind_cold_433 board

xdut vdd 0 rf_in ind_tank ind_cold trim0 trim1 trim2 out en clk iref ready
+ rf_433 ind_tank_433 ind_cold_433 band ellwakerx_listening

* correlator load
rload out 0 2meg
cload out 0 10p

.save v(xdut.xcore.det_p) v(xdut.xcore.vb) v(xdut.xcore.fs_bias) v(xdut.xcore.fs_bb) v(ready) v(vdd)
* the chain's step, because trapezoidal integration overstates an off-resonance carrier as
* the step grows
.tran 60p 4u 0 60p

.include trim.inc

.control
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

* the drop is read on det_p - vb, which is within 0.5% of its final level 2 us after the
* carrier starts. det_n, the replica's source, follows vb too, but c1 pulls it through r1 for
* well over 10 us
let detected = v(xdut.xcore.det_p) - v(xdut.xcore.vb)
* the first point is the operating point, without the carrier
let quiet = detected[0]
* a pmos follower's source falls with the carrier, so the conversion is printed as a drop,
* taken against the quiet level as a vector of its own because a measure keeps seven digits
let drop = (quiet - detected) * 1e6
meas tran late avg drop from=3u to=4u
meas tran early avg drop from=2u to=3u
let det_drop_uv = late
let det_drift_uv = early - late
echo "det_drop_uv = $&det_drop_uv"
echo "det_drift_uv = $&det_drift_uv"
.endc
.end
