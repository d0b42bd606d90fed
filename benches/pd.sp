ellwakerx power-down current with band low, en low, clock running
.include pd.inc
.end
