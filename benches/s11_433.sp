ellwakerx input reflection at 433.92 MHz
.control
set band_433
.endc
.include s11.inc
.end
