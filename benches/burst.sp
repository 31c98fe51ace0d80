Hulra burst sequence

.include hulra_blocks.spice
.include rail.spice
.param vdd=1.8

* supply ramp with EN low
vvdd vdd_source 0 pwl(0 0 10u {vdd})
rvdd vdd_source VDD 1
vvref vref_source 0 0.6
rvref vref_source VREF 1k

* three bursts of 4 us, 5 us apart
ven en_source 0 pwl(0 0 12u 0 12.001u {vdd} 16u {vdd} 16.001u 0 21u 0 21.001u {vdd} 25u {vdd} 25.001u 0 30u 0 30.001u {vdd} 34u {vdd} 34.001u 0)
ren en_source EN 50

xdut VDD 0 EN VREF OUT hulra
xrail OUT 0 hulra_rail

* rail discharge in the first off interval
* The bench pulls the rail to 0 V so that burst 2 starts from 0 V with the Miller charge held.
vpull pull 0 pwl(0 0 16.5u 0 16.51u 1 20.5u 1 20.51u 0)
spull OUT 0 pull 0 rail_switch
.model rail_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.tran 1n 35u
.control
run
write burst.raw time v(en) v(out) v(vref) v(pull)
.endc
.end
