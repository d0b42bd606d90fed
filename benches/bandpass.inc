* band-pass stage at the listening operating point of the deck's band, driven at det_p
* a current into det_p moves det_p through the detector's own output impedance, so v(out) / v(det_p)
* is the stage with the real replica source inside r1, and v(det_p) per ampere is the detector's
* low-pass
.include ../spice/ellwakerx.spice
.include listening.inc
.include board.inc

vdd vdd 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref chip_reference
xregister vdd trim0 trim1 trim2 band chip_register

ven en 0 {vdd}
vclk clk 0 0
xboard 0 rf_in ind_tank ind_cold rf_433 ind_tank_433 ind_cold_433 board

xdut vdd 0 rf_in ind_tank ind_cold trim0 trim1 trim2 out en clk iref ready
+ rf_433 ind_tank_433 ind_cold_433 band ellwakerx_listening
iprobe 0 xdut.xcore.det_p dc 0 ac 1

* correlator load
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
let out_dc = v(out)
echo "seq_fs_max_v = $&fs_max"
echo "seq_ready_min_frac = $&ready_frac"
echo "out_dc_v = $&out_dc"

ac dec 40 1k 30meg
let gain = v(out) / v(xdut.xcore.det_p)
let gain_re = real(gain)
let gain_im = imag(gain)
let det_z = mag(v(xdut.xcore.det_p))
let gain_mag = mag(gain)
meas ac bp_gain_125k find gain_mag at=125e3
set wr_singlescale
set wr_vecnames
wrdata bandpass_ac.txt gain_re gain_im det_z
.endc
