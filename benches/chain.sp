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
.include chain.inc
.end
