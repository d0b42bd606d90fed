ellwakerx rf amplifier feedback loop at 868 MHz, tian probe between rf and lna_in
.include rfloop.inc
.end
