* Hulra reference buffer

.subckt hulra VDD VSS EN VREF OUT
xamp VDD VSS EN VREF OUT FB FB hulra_amp
.ends hulra
