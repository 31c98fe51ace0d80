Hulra active supply current

.include hulra_blocks.spice
.include rail.spice
.param vdd=1.8

* supply, reference and enable through their source impedances
vvdd vdd_source 0 {vdd}
rvdd vdd_source VDD 1
vvref vref_source 0 0.6
rvref vref_source VREF 1k
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_source EN 50

xdut VDD 0 EN VREF OUT hulra
xrail OUT 0 hulra_rail

.tran 2n 8u
.control
run
write supply.raw time v(en) v(out) v(vref) i(vvdd)
.endc
.end
