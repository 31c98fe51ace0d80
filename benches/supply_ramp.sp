Hulra on a slow supply ramp with EN high

.include hulra_blocks.spice
.include rail.spice
.param vdd=1.8
.param ramp_time=1m

* EN rides on the supply, which ramps over ramp_time
vvdd vdd_source 0 pwl(0 0 {ramp_time} {vdd} {1.2 * ramp_time} {vdd})
rvdd vdd_source VDD 1
ren vdd_source EN 50
vvref vref_source 0 0.6
rvref vref_source VREF 1k

xdut VDD 0 EN VREF OUT hulra
xrail OUT 0 hulra_rail

.tran {ramp_time / 1e5} {1.2 * ramp_time}
.control
run
write supply_ramp.raw time v(vdd) v(out) v(vref) i(vvdd)
.endc
.end
