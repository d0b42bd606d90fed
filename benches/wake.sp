ellwakerx wake-up from power-down at 868 MHz, no rf input
.include wake.inc
.end
