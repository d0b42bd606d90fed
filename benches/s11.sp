ellwakerx input reflection at 868 MHz
.include ../spice/ellwakerx.spice
.include listening.inc

vdd vdd 0 {vdd}
vref refrail 0 {vdd}
iref refrail iref 1u
dclamp iref refrail dcomp
.model dcomp d(is=1e-14)

ven en 0 {vdd}
vclk clk 0 0

* open-circuit source of 1 V behind 50 ohm, so gamma = 2 v(rf_in) - 1
vs rf_src 0 dc 0 ac 1
rsrc rf_src rf_in 50

xdut vdd 0 rf_in out en clk iref ready ellwakerx_listening

rload out 0 2meg
cload out 0 10p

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
let gamma = 2 * v(rf_in) - 1
let s11 = db(gamma)
meas ac s11_db find s11 at=868e6
wrdata s11_sweep.txt s11
.endc
.end
