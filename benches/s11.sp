ellwakerx input reflection at 868 MHz
.include s11.inc
.end
