* Hulra core

.subckt hulra_core vdd vss hold hold_b inp inn out vo1 cc_in
* cs is brought up to this level so that the accuracy bench reads it by the same name on the schematic and on
* the extracted core.
xota vdd vss inp inn out pbias vo1 cc_in cs hulra_ota
xbias vdd vss hold hold_b pbias start hulra_bias
xclamp vdd vss hold start pbias vo1 hulra_clamp
.ends hulra_core
