Hulra long burst record

.include hulra_blocks.spice
.include rail.spice
.param vdd=1.8
.param on_time=2u off_time=2u bursts=70

* supply ramp with EN low, then bursts of on_time every on_time + off_time
vvdd vdd_source 0 pwl(0 0 10u {vdd})
rvdd vdd_source VDD 1
vvref vref_source 0 0.6
rvref vref_source VREF 1k
ven en_source 0 pulse(0 {vdd} 12u 1n 1n {on_time} {on_time + off_time})
ren en_source EN 50

xdut VDD 0 EN VREF OUT hulra
xrail OUT 0 hulra_rail

.tran 2n {12u + bursts * (on_time + off_time)}
.control
run
write long_bursts.raw time v(en) v(out) v(vref)
.endc
.end
