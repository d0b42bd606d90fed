* schematics of the macro's analog blocks, for the decks of a drawn block's own configuration
* the sign-off drops the copy of the cell that it supplies
.include ../spice/wur_match.spice
.include ../spice/wur_lna.spice
.include ../spice/wur_det.spice
.include ../spice/wur_bbamp.spice
.include ../spice/wur_bias.spice
.include ../spice/wur_aon.spice
