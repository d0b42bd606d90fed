* rf amplifier feedback loop of the selected band, tian probe between rf and lna_in, included by
* the rfloop decks
.include ../spice/ellwakerx.spice
.include listening.inc
.include ../spice/wur_lna.spice
.include board.inc

* the macro with each band's rf opened at its lna_in end
.subckt rfloop_dut vdd vss rf_in ind_tank ind_cold trim0 trim1 trim2 rf_end out en clk iref ready
+ rf_433 ind_tank_433 ind_cold_433 band rf_end_433
xcore vdd vss rf_in ind_tank ind_cold trim0 trim1 trim2 rf_end out en clk iref ready rf_433 ind_tank_433
+ ind_cold_433 band rf_end_433 rfloop_core
.ends rfloop_dut

.subckt rfloop_core vdd vss rf_in lna_in ind_cold trim0 trim1 trim2 rf_end out en clk iref ready rf_433
+ lna_in_433 ind_cold_433 band rf_end_433
xmatch rf_in lna_in ind_cold trim0 trim1 trim2 vdd vss wur_match
xamp lna_in lna_out pb sel_868 sel_433 vdd vss wur_lna_amp
xfb lna_out rf_end vss wur_lna_fb
xmatch_433 rf_433 lna_in_433 ind_cold_433 trim0 trim1 trim2 vdd vss wur_match cser={cser_433} unit={unit_433}
xamp_433 lna_in_433 lna_out_433 pb sel_433 sel_868 vdd vss wur_lna_amp units={units_433}
xfb_433 lna_out_433 rf_end_433 vss wur_lna_fb
xdet lna_out lna_out_433 vb det_p det_n pb sel_868 sel_433 vdd vss wur_det
xbb det_p det_n out out nb fs_bb pdb vdd vss wur_bbamp
xbias iref nb pb vb pd pdb fs_bias vdd vss wur_bias
xaon en clk band rail_good pd pdb vdd_seq clk_seq seq_fs_bias seq_fs_bb seq_ready fs_bias fs_bb ready
+ sel_868 sel_433 vdd vss wur_aon
xseq clk_seq en rail_good seq_fs_bias seq_fs_bb seq_ready vdd_seq vss wur_seq_listening
xwires lna_in lna_out det_p det_n out pb nb vb pd pdb fs_bias fs_bb rail_good clk_seq seq_fs_bias seq_fs_bb
+ seq_ready ready lna_in_433 lna_out_433 sel_868 sel_433 vss ellwakerx_wires
.ends rfloop_core

vdd vdd 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref chip_reference
xregister vdd trim0 trim1 trim2 band chip_register

ven en 0 {vdd}
vclk clk 0 0
xboard 0 rf_in ind_tank ind_cold rf_433 ind_tank_433 ind_cold_433 board

xdut vdd 0 rf_in ind_tank ind_cold trim0 trim1 trim2 rf_end out en clk iref ready
+ rf_433 ind_tank_433 ind_cold_433 band rf_end_433 rfloop_dut
vprobe rf_end ind_tank dc 0 ac 0
iprobe 0 rf_end dc 0 ac 0
vprobe_433 rf_end_433 ind_tank_433 dc 0 ac 0
iprobe_433 0 rf_end_433 dc 0 ac 0

rload out 0 2meg
cload out 0 10p

.include band.inc
.include trim.inc

.control
if $?band_433
  set vprobe = vprobe_433
  set iprobe = iprobe_433
  set rf_end = rf_end_433
else
  set vprobe = vprobe
  set iprobe = iprobe
  set rf_end = rf_end
end
op
let fs_max = abs(v(xdut.xcore.fs_bias))
if abs(v(xdut.xcore.fs_bb)) > fs_max
  let fs_max = abs(v(xdut.xcore.fs_bb))
end
let ready_frac = v(ready) / v(vdd)
echo "seq_fs_max_v = $&fs_max"
echo "seq_ready_min_frac = $&ready_frac"

* voltage injection, then current injection
alter $vprobe ac = 1
ac dec 40 1e3 1e10
let vinj_i = i($vprobe)
let vinj_v = v($rf_end)
alter $vprobe ac = 0
alter $iprobe ac = 1
ac dec 40 1e3 1e10
let iinj_i = i($vprobe)
let iinj_v = v($rf_end)
let loop = -1 / (1 - 1 / (2 * (ac1.vinj_i * iinj_v - ac1.vinj_v * iinj_i) + ac1.vinj_v + iinj_i))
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
  echo "rfloop: the loop gain never falls through 0 dB, so no margin is printed"
end
.endc
