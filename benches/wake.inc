* wake-up from power-down in the selected band, listening, and the return to power-down, no rf
* input, included by the wake decks
.include ../spice/ellwakerx.spice
.include board.inc

vdd vdd 0 {vdd}
vref refrail 0 {vdd}
xref refrail iref chip_reference
xregister vdd trim0 trim1 trim2 band chip_register

* en rises at 5 us and falls at 125 us, 60 us after ready, as the chip's power management
* gates the macro. the clock runs throughout
ven en_src 0 pwl(0 0 5u 0 5.02u {vdd} 125u {vdd} 125.01u 0)
ren en_src en 1k
* each 10 ns clock edge is drawn in 0.5 ns steps, because ngspice otherwise crosses it in
* 3 ns steps and the kit flip-flops settle to their other state. 1 ns steps once miscounted
* at ss_cold
vclk clk_src 0
+ pwl(0 0 490n 0 490.5n {vdd*0.05} 491n {vdd*0.1} 491.5n {vdd*0.15} 492n {vdd*0.2} 492.5n {vdd*0.25}
+ 493n {vdd*0.3} 493.5n {vdd*0.35} 494n {vdd*0.4} 494.5n {vdd*0.45} 495n {vdd*0.5} 495.5n {vdd*0.55}
+ 496n {vdd*0.6} 496.5n {vdd*0.65} 497n {vdd*0.7} 497.5n {vdd*0.75} 498n {vdd*0.8} 498.5n {vdd*0.85}
+ 499n {vdd*0.9} 499.5n {vdd*0.95} 500n {vdd} 990n {vdd} 990.5n {vdd*0.95} 991n {vdd*0.9} 991.5n
+ {vdd*0.85} 992n {vdd*0.8} 992.5n {vdd*0.75} 993n {vdd*0.7} 993.5n {vdd*0.65} 994n {vdd*0.6} 994.5n
+ {vdd*0.55} 995n {vdd*0.5} 995.5n {vdd*0.45} 996n {vdd*0.4} 996.5n {vdd*0.35} 997n {vdd*0.3} 997.5n
+ {vdd*0.25} 998n {vdd*0.2} 998.5n {vdd*0.15} 999n {vdd*0.1} 999.5n {vdd*0.05} 1000n 0) r=0
rclk clk_src clk 500
xboard 0 rf_in ind_tank ind_cold rf_433 ind_tank_433 ind_cold_433 board

xdut vdd 0 rf_in ind_tank ind_cold trim0 trim1 trim2 out en clk iref ready
+ rf_433 ind_tank_433 ind_cold_433 band ellwakerx

rload out 0 2meg
cload out 0 10p

* switched rail collapsed at the start
.ic v(xdut.vdd_seq)=0

.save v(vdd) v(out) v(ready) v(en) i(vdd) v(xdut.rail_good) v(xdut.vdd_seq) v(xdut.xcore.fs_bias) v(xdut.xcore.fs_bb)
.save v(xdut.clk_seq)
.save v(xdut.xcore.nb) v(xdut.xcore.pb) v(xdut.xcore.vb) v(xdut.xcore.lna_out) v(xdut.xcore.det_p) v(xdut.xcore.det_n)
.save v(iref)
.save v(xdut.xseq.count_0) v(xdut.xseq.count_1) v(xdut.xseq.count_2) v(xdut.xseq.count_3) v(xdut.xseq.count_4)
.save v(xdut.xcore.lna_out_433)
.save @m.xdut.xcore.xlna.xamp.xhead.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xlna_433.xamp.xhead.msky130_fd_pr__pfet_01v8[id]
* ready rises about 58.5 us after en. analysis/baseline.py fits the final values on the 56 us
* from ready to 120 us (its --until in the configuration), and the listening supply current is
* taken over the 20 clock periods before 120 us. the power-down current is taken 40 to 60 us
* after en falls, and the run goes 1 us past that window, because meas would clip a window that
* ran past its end
.tran 20n 186u

.include band.inc

.control
run
let supply = v(vdd)[0]
let half = supply / 2
let t_en = -1
let t_ready = -1
let t_clear = -1
let t_fs = -1
let t_fsbb = -1
let t_gate = -1
meas tran t_en when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_clear when v(xdut.rail_good)=$&half rise=1
meas tran t_fs when v(xdut.xcore.fs_bias)=$&half fall=1
meas tran t_fsbb when v(xdut.xcore.fs_bb)=$&half fall=1

if t_en > 0 & t_ready > t_en
  let t_ready_us = (t_ready - t_en) * 1e6
  echo "t_ready_us = $&t_ready_us"
else
  echo "wake: ready never rose after en"
end

* rail and counter when the synchroniser clear releases
if t_clear > t_en & t_en > 0
  meas tran rail_clear find v(xdut.vdd_seq) at=$&t_clear
  let rail_at_clear_frac = rail_clear / supply
  echo "rail_at_clear_frac = $&rail_at_clear_frac"
  let count = 0
  let weight = 1
  foreach bit 0 1 2 3 4
    meas tran level find v(xdut.xseq.count_$bit) at=$&t_clear
    if level > half
      let count = count + weight
    end
    let weight = weight * 2
  end
  echo "count_at_clear = $&count"
else
  echo "wake: rail_good never rose after en"
end

* the gated clock's first rising edge after the clear's release, so that no clock edge meets
* the release
if t_clear > t_en & t_en > 0
  meas tran t_gate when v(xdut.clk_seq)=$&half rise=1 td=$&t_clear
end
if t_gate > t_clear & t_clear > t_en & t_en > 0
  let clock_gate_lag_ns = (t_gate - t_clear) * 1e9
  echo "clock_gate_lag_ns = $&clock_gate_lag_ns"
else
  echo "wake: the gated clock never rose after the clear released"
end

* fast-settle phase from the clear's release to fs_bias falling
if t_fs > t_clear & t_clear > t_en & t_en > 0
  let fs_bias_held_us = (t_fs - t_clear) * 1e6
  echo "fs_bias_held_us = $&fs_bias_held_us"
else
  echo "wake: fs_bias never fell, or fell before the clear released"
end

* gate lines against their final values when fs_bias falls
if t_fs > t_en & t_en > 0
  let t_end = 119.9u
  foreach line nb pb vb
    meas tran at_fs find v(xdut.xcore.$line) at=$&t_fs
    meas tran at_end find v(xdut.xcore.$line) at=$&t_end
    let distance = abs(at_fs - at_end) * 1e3
    echo "gate_err_mv_$line = $&distance"
  end
  let before = t_fs - 0.1u
  let after = t_fs + 0.5u
  let detected = v(xdut.xcore.det_p) - v(xdut.xcore.det_n)
  meas tran d_before find detected at=$&before
  meas tran d_after find detected at=$&after
  let step = (d_after - d_before) * 1e6
  echo "fs_bias_release_det_uv = $&step"
end
if t_fsbb > t_en & t_en > 0
  let before = t_fsbb - 0.1u
  let after = t_fsbb + 0.5u
  meas tran o_before find v(out) at=$&before
  meas tran o_after find v(out) at=$&after
  let step = (o_after - o_before) * 1e6
  echo "fs_bb_release_out_uv = $&step"
end

* the iref switch, opened in power-down, against the reference's compliance
let switch_v = abs(v(iref) - v(xdut.xcore.nb))
meas tran switch_max max switch_v
echo "iref_switch_max_v = $&switch_max"

meas tran idd_avg avg i(vdd) from=100u to=120u
let idd_active_ua = -idd_avg * 1e6
echo "idd_active_ua = $&idd_active_ua"

* return to power-down from listening: supply current, out and ready 40 to 60 us after en falls,
* taken only if ready stayed high from its rise until en fell
let t_off = -1
meas tran t_off when v(en)=$&half fall=1
let ready_min_on = -1
if t_off > t_ready & t_ready > t_en & t_en > 0
  let on_from = t_ready + 1u
  meas tran ready_min_on min v(ready) from=$&on_from to=$&t_off
end
if t_off > t_ready & t_ready > t_en & t_en > 0 & ready_min_on > half
  let from = t_off + 40u
  let to = t_off + 60u
  let t_last = time[length(time) - 1]
  if to <= t_last
    meas tran idd_off avg i(vdd) from=$&from to=$&to
    let idd_pd_return_na = -idd_off * 1e9
    echo "idd_pd_return_na = $&idd_pd_return_na"
    meas tran out_off max v(out) from=$&from to=$&to
    let out_pd_return_mv = out_off * 1e3
    echo "out_pd_return_mv = $&out_pd_return_mv"
    meas tran ready_off max v(ready) from=$&from to=$&to
    echo "ready_pd_return_v = $&ready_off"
  else
    echo "wake: the run ends before the window 40 to 60 us after en fell"
  end
else
  echo "wake: en did not fall while the macro listened with ready high"
end

let lna_idd = $header_id
* times to 16 digits, because the steps just after a breakpoint can be shorter than the last
* digit of a 10-digit print
set numdgt=15
wrdata wake_out.txt v(out) v(ready) v($lna_out) lna_idd

* phase times from en, for the datasheet
let rail_level = supply * 0.9
let t_rail = -1
meas tran t_rail when v(xdut.vdd_seq)=$&rail_level rise=1
if t_rail > t_en & t_en > 0
  let rail_rise_us = (t_rail - t_en) * 1e6
  echo "rail_rise_us = $&rail_rise_us"
else
  echo "wake: the switched rail never reached 0.9 of vdd after en"
end
if t_clear > t_en & t_en > 0
  let clear_us = (t_clear - t_en) * 1e6
  echo "clear_us = $&clear_us"
end
if t_fs > t_en & t_en > 0
  let fs_bias_fall_us = (t_fs - t_en) * 1e6
  echo "fs_bias_fall_us = $&fs_bias_fall_us"
end
if t_fsbb > t_en & t_en > 0
  let fs_bb_fall_us = (t_fsbb - t_en) * 1e6
  echo "fs_bb_fall_us = $&fs_bb_fall_us"
else
  echo "wake: fs_bb never fell after en"
end
wrdata wake_trace.txt v(en) v(xdut.vdd_seq) v(xdut.rail_good) v(xdut.xcore.fs_bias) v(xdut.xcore.fs_bb) v(ready) v(out)
.endc
