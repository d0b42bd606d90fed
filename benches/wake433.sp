ellwakerx wake-up from power-down at 433.92 MHz, no rf input
.control
set band_433
.endc
.include wake.inc
.end
