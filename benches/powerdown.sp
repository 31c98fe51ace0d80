Hulra power-down supply current

.include hulra_blocks.spice
.include rail.spice
.param vdd=1.8

* supply ramp, EN held low
vvdd vdd_source 0 pwl(0 0 2u {vdd})
rvdd vdd_source VDD 1
vvref vref_source 0 0.6
rvref vref_source VREF 1k
ven en_source 0 0
ren en_source EN 50

xdut VDD 0 EN VREF OUT hulra
xrail OUT 0 hulra_rail

.tran 10n 20u
.control
run
write powerdown.raw time v(en) v(out) i(vvdd) i(vvref)
.endc
.end
