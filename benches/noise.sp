ellwakerx output noise at 868 MHz, rf inputs terminated in 50 ohm
.include noise.inc
.end
