Hulra burst sequence

.include hulra_blocks.spice
.include rail.spice
.param vdd=1.8

* supply ramp with EN low
vvdd vdd_source 0 pwl(0 0 10u {vdd})
rvdd vdd_source VDD 1
vvref vref_source 0 0.6
rvref vref_source VREF 1k

* four bursts of 4 us, 5 us apart
ven en_source 0 pwl(0 0 12u 0 12.001u {vdd} 16u {vdd} 16.001u 0 21u 0 21.001u {vdd} 25u {vdd} 25.001u 0 30u 0 30.001u {vdd} 34u {vdd} 34.001u 0 39u 0 39.001u {vdd} 43u {vdd} 43.001u 0)
ren en_source EN 50

xdut VDD 0 EN VREF OUT hulra
xrail OUT 0 hulra_rail

* rail discharge before bursts 1 and 2
* The bench pulls the rail to 0 V, which it leaves only by leakage while the supply ramps, so that burst 1 starts
* from 0 V with no Miller charge and burst 2 from 0 V with the charge held.
vpull pull 0 pwl(0 0 10.5u 0 10.51u 1 11.5u 1 11.51u 0 16.6u 0 16.61u 1 20.5u 1 20.51u 0)
spull OUT 0 pull 0 rail_switch
.model rail_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* long power-down before burst 4
* The bench sets the rail to its leakage level and empties cc_in, as a long off interval leaves them, so burst 4
* starts from 0.99 V with no Miller charge held.
vlong long 0 pwl(0 0 34.6u 0 34.61u 1 38.5u 1 38.51u 0)
vleak leak 0 0.99
sleak OUT leak long 0 rail_switch
sempty xdut.xamp.cc_in 0 long 0 rail_switch

.tran 1n 43.6u
.control
run
write burst.raw time v(en) v(out) v(vref) v(pull) v(long) i(vvref)
.endc
.end
