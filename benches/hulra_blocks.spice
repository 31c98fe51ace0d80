* Hulra blocks and levels

* hulra_ota, hulra_bias and hulra_clamp are left out, since the hulra_core cell brings them, drawn or as schematics.

.include ../spice/hulra_div.spice
.include ../spice/hulra_pd.spice
.include ../spice/hulra_core.spice
.include ../spice/hulra_amp.spice
.include ../spice/hulra.spice
