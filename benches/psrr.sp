ellwakerx supply rejection at the 125 khz subcarrier, listening at 868 MHz, correlator load
.include psrr.inc
.end
