ellwakerx supply rejection at the 125 khz subcarrier, listening at 433.92 MHz, correlator load
.control
set band_433
.endc
.include psrr.inc
.end
