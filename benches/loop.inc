* band-pass loop gain with a tian probe between out and fb, included by the loop decks
.include ../spice/ellwakerx.spice
.include listening.inc
.include board.inc

* the macro with its band-pass opened between out and the top of the feedback resistor
.subckt loop_dut vdd vss rf_in ind_tank ind_cold trim0 trim1 trim2 out fb en clk iref ready
+ rf_433 ind_tank_433 ind_cold_433 band
xcore vdd vss rf_in ind_tank ind_cold trim0 trim1 trim2 out fb en clk iref ready vdd_seq clk_seq rail_good seq_fs_bias
+ seq_fs_bb seq_ready rf_433 ind_tank_433 ind_cold_433 band ellwakerx_core
xseq clk_seq en rail_good seq_fs_bias seq_fs_bb seq_ready vdd_seq vss wur_seq_listening
.ends loop_dut

vdd vdd 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref chip_reference
xregister vdd trim0 trim1 trim2 band chip_register

ven en 0 {vdd}
vclk clk 0 0
xboard 0 rf_in ind_tank ind_cold rf_433 ind_tank_433 ind_cold_433 board

xdut vdd 0 rf_in ind_tank ind_cold trim0 trim1 trim2 out fb en clk iref ready
+ rf_433 ind_tank_433 ind_cold_433 band loop_dut
vprobe out fb dc 0 ac 1
iinj 0 fb dc 0 ac 0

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

* voltage injection, then current injection, combined as t = (tv ti - 1) / (tv + ti + 2)
ac dec 50 10 100meg
let tv = -v(out) / v(fb)
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 10 100meg
let ti = -i(vprobe) / (i(vprobe) + 1)
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)

let ugf_hz = -1
let ph_ugf = -1000
meas ac ugf_hz when loop_db=0 fall=1
meas ac ph_ugf find loop_ph when loop_db=0 fall=1
if ugf_hz > 0
  let pm_deg = 180 + ph_ugf
  echo "pm_deg = $&pm_deg"
  echo "ugf_hz = $&ugf_hz"
else
  echo "loop: the loop gain never falls through 0 dB, so no margin is printed"
end
.endc
