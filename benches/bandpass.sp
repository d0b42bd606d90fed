ellwakerx band-pass gain at 125 khz with the replica source
.include bandpass.inc
.end
