ellwakerx band-pass loop gain on the drawn amplifier, schematic detector and front end
.include blocks.inc
.include loop.inc
.end
