ellwakerx chain, -55 dBm OOK at 868 MHz, and the output noise of the same circuit
.param prf_dbm=-55
* sparse, because ngspice runs no .noise with klu
.option sparse
* reference source of the noise analysis, which needs one with an ac value; nothing that it
* drives reaches out
vnref nref 0 dc 0 ac 1
rnref nref 0 1k
.control
set chain_noise
.endc
* 14 us with the keying from 2 us and the fit over 4 to 14 us, because a fit over a single
* keying period reads about 2% off. 60 ps is the coarsest step that make converge passes at tt,
* ss_cold and ff_hot
.tran 60p 14u 0 60p
.include chain.inc
.end
