* front-end conversion, det_p against available power at the carrier of the deck's band
* (benches/band.inc) and the time step of the deck's .tran line
* five carrier bursts from -61 to -37 dbm in 6 db steps, 1 us on and 0.4 us off with 50 ns
* edges, each read over its last 0.4 us against the quiet level before the first
* the drop is read on det_p - vb. the carrier's edges step the rf amplifier's dc level, which
* cc carries onto vb, and vb moves det_p and det_n together for about a microsecond. the
* replica follows vb, so the band-pass takes only det_p - vb at its gain (det_n itself is
* pulled through r1 and c1 for several microseconds and can't serve as the reference here)
.include ../spice/ellwakerx.spice
.include listening.inc
.include board.inc

.param vpk1={sqrt(8*50*1e-3*pwr(10, -61/10))}
.param vpk2={sqrt(8*50*1e-3*pwr(10, -55/10))}
.param vpk3={sqrt(8*50*1e-3*pwr(10, -49/10))}
.param vpk4={sqrt(8*50*1e-3*pwr(10, -43/10))}
.param vpk5={sqrt(8*50*1e-3*pwr(10, -37/10))}

vdd vdd 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref chip_reference
xregister vdd trim0 trim1 trim2 band chip_register

ven en 0 {vdd}
vclk clk 0 0

* envelope in volts of source amplitude
venv env 0 pwl(0 0 0.4u 0 0.45u {vpk1} 1.4u {vpk1} 1.45u 0 1.8u 0 1.85u {vpk2} 2.8u {vpk2} 2.85u 0
+ 3.2u 0 3.25u {vpk3} 4.2u {vpk3} 4.25u 0 4.6u 0 4.65u {vpk4} 5.6u {vpk4} 5.65u 0
+ 6.0u 0 6.05u {vpk5} 7.0u {vpk5})
brf rf_src 0 v = v(env) * sin(2 * pi * {carrier} * time)
xboard rf_src rf_in ind_tank ind_cold rf_433 ind_tank_433 ind_cold_433 board

xdut vdd 0 rf_in ind_tank ind_cold trim0 trim1 trim2 out en clk iref ready
+ rf_433 ind_tank_433 ind_cold_433 band ellwakerx_listening

* correlator load
rload out 0 2meg
cload out 0 10p

.save v(xdut.xcore.det_p) v(xdut.xcore.det_n) v(xdut.xcore.vb) v(xdut.xcore.fs_bias) v(xdut.xcore.fs_bb) v(ready) v(vdd)
.include band.inc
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

* a pmos follower's source falls with the carrier, so each burst is printed as a drop
let detected = v(xdut.xcore.det_p) - v(xdut.xcore.vb)
meas tran quiet avg detected from=0.1u to=0.4u
* read against the quiet level as a vector of its own, because a measure keeps only seven digits
let drop = (quiet - detected) * 1e6
meas tran drop_uv_m61 avg drop from=1.0u to=1.4u
meas tran drop_uv_m55 avg drop from=2.4u to=2.8u
meas tran drop_uv_m49 avg drop from=3.8u to=4.2u
meas tran drop_uv_m43 avg drop from=5.2u to=5.6u
meas tran drop_uv_m37 avg drop from=6.6u to=7.0u
* times to 16 digits, because the steps just after a breakpoint can be shorter than the last
* digit of a 10-digit print
set numdgt=15
wrdata frontend_out.txt v(xdut.xcore.det_p) v(xdut.xcore.vb) v(xdut.xcore.det_n)
.endc
