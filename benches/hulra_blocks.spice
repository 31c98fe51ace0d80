* Hulra blocks and levels

.include ../spice/hulra_ota.spice
.include ../spice/hulra_bias.spice
.include ../spice/hulra_div.spice
.include ../spice/hulra_pd.spice
.include ../spice/hulra_core.spice
.include ../spice/hulra_amp.spice
.include ../spice/hulra.spice
