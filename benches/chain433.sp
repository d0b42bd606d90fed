ellwakerx chain, -55 dBm OOK at 433.92 MHz
.param prf_dbm=-55
.control
set band_433
.endc
* the window of benches/chain.sp. make converge passes at 120, 240, 480 and 960 ps at tt,
* ss_cold and ff_hot at this carrier. from 480 ps up ngspice's own error control sets every
* step, and 960 ps gives the same run to the last digit, so no coarser limit changes anything
.tran 480p 14u 0 480p
.include chain.inc
.end
