ellwakerx rf amplifier feedback loop at 433.92 MHz, tian probe between rf and lna_in
.control
set band_433
.endc
.include rfloop.inc
.end
