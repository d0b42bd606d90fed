* band of the deck. a deck that sets band_433 in a control block ahead of this include runs in
* the 433 mhz band, and every later analysis reads the selected band's carrier and nodes from
* these variables
.control
if $?band_433
  alterparam band = 1
  reset
  set carrier = 433.92e6
  set header_id = "@m.xdut.xcore.xlna_433.xamp.xhead.msky130_fd_pr__pfet_01v8[id]"
  set lna_out = xdut.xcore.lna_out_433
  set tank = ind_tank_433
  set rf_pcb = xboard.rf_pcb_433
  set sweep_start = 349.92e6
  set sweep_stop = 524.92e6
else
  set carrier = 868e6
  set header_id = "@m.xdut.xcore.xlna.xamp.xhead.msky130_fd_pr__pfet_01v8[id]"
  set lna_out = xdut.xcore.lna_out
  set tank = ind_tank
  set rf_pcb = xboard.rf_pcb
  set sweep_start = 700e6
  set sweep_stop = 1050e6
end
.endc
