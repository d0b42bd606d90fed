ellwakerx output noise at 433.92 MHz, rf inputs terminated in 50 ohm
.control
set band_433
.endc
.include noise.inc
.end
