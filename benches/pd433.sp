ellwakerx power-down current with band high, en low, clock running
.control
set band_433
.endc
.include pd.inc
.end
