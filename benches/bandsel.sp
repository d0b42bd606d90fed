ellwakerx band selection, operating point in each band, no rf input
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

rload out 0 2meg
cload out 0 10p

.control
let idle_lna = 0
let live_lna_min = 1e9
let offset_max = 0
let header_max = 0
let fs_max = 0
let ready_min = 1
let completed = 0
foreach selected 0 1
  alterparam band = $selected
  reset
  op
  * count the operating points that solved, because a failed one leaves no det_p to add
  let completed = completed + length(v(xdut.xcore.det_p))
  let live = @m.xdut.xcore.xlna.xamp.xhead.msky130_fd_pr__pfet_01v8[id]
  let idle = @m.xdut.xcore.xlna_433.xamp.xhead.msky130_fd_pr__pfet_01v8[id]
  let header_gate = v(xdut.xcore.xlna.xamp.hgate)
  if $selected = 1
    let live = @m.xdut.xcore.xlna_433.xamp.xhead.msky130_fd_pr__pfet_01v8[id]
    let idle = @m.xdut.xcore.xlna.xamp.xhead.msky130_fd_pr__pfet_01v8[id]
    let header_gate = v(xdut.xcore.xlna_433.xamp.hgate)
  end
  * the live header's gate against pb, which the pass must carry with no drop
  let header_mv = abs(header_gate - v(xdut.xcore.pb)) * 1e3
  if header_mv > header_max
    let header_max = header_mv
  end
  let live_ua = abs(live) * 1e6
  let idle_ua = abs(idle) * 1e6
  * a second live follower on det_p shares the detector's current and pulls det_p below det_n
  let offset_mv = (v(xdut.xcore.det_n) - v(xdut.xcore.det_p)) * 1e3
  echo "band $selected: live amplifier $&live_ua uA, idle amplifier $&idle_ua uA, det_n - det_p $&offset_mv mV, header gate - pb $&header_mv mV"
  if idle_ua > idle_lna
    let idle_lna = idle_ua
  end
  if live_ua < live_lna_min
    let live_lna_min = live_ua
  end
  if abs(offset_mv) > offset_max
    let offset_max = abs(offset_mv)
  end
  let fs_level = abs(v(xdut.xcore.fs_bias))
  if abs(v(xdut.xcore.fs_bb)) > fs_level
    let fs_level = abs(v(xdut.xcore.fs_bb))
  end
  if fs_level > fs_max
    let fs_max = fs_level
  end
  if v(ready) / v(vdd) < ready_min
    let ready_min = v(ready) / v(vdd)
  end
end
* figures only when both bands' operating points were solved, because the start values pass
if completed = 2
  echo "idle_lna_ua = $&idle_lna"
  echo "live_lna_min_ua = $&live_lna_min"
  echo "det_offset_mv = $&offset_max"
  echo "header_gate_mv = $&header_max"
  echo "seq_fs_max_v = $&fs_max"
  echo "seq_ready_min_frac = $&ready_min"
end
.endc
.end
