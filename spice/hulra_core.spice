* Hulra core

.subckt hulra_core vdd vss hold hold_b inp inn out vo1 cc_in
xota vdd vss inp inn out pbias vo1 cc_in hulra_ota
xbias vdd vss hold hold_b pbias hulra_bias
.ends hulra_core
