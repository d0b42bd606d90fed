ellwakerx band-pass loop gain, tian probe between out and fb
.include loop.inc
.end
