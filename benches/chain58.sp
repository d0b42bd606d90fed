ellwakerx chain, -58 dBm OOK at 868 MHz
.param prf_dbm=-58
* the step and window of benches/chain.sp
.tran 60p 14u 0 60p
.include chain.inc
.end
