* Hulra core

.subckt hulra_core vdd vss hold hold_b cc_b inp inn out vo1 cc_in run
* cs is brought up to this level so that the accuracy bench reads it by the same name on the schematic and on
* the extracted core.
xota vdd vss inp inn out pbias vo1 cc_in cs run run_b hulra_ota
xbias vdd vss hold hold_b pbias start hulra_bias
xclamp vdd vss hold cc_b start pbias vo1 out run run_b hulra_clamp
.ends hulra_core
