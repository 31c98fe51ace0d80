Hulra output steps with EN high

.include hulra_blocks.spice
.include rail.spice
.param vdd=1.8

* supply ramp with EN low, then EN high from 3 to 21 us
vvdd vdd_source 0 pwl(0 0 2u {vdd})
rvdd vdd_source VDD 1
ven en_source 0 pwl(0 0 3u 0 3.001u {vdd} 21u {vdd} 21.001u 0)
ren en_source EN 50

* VREF steps
* 0.1 V up and down at the output, 0.45 V down and up for the slew, the swing limits, then back to 0.9 V before
* EN falls at 21 us and the rail floats
vvref vref_source 0 pwl(0 0.6 5u 0.6 5.001u 0.6667 8u 0.6667 8.001u 0.6 11u 0.6 11.001u 0.3 13u 0.3 13.001u 0.6
+ 15u 0.6 15.001u 1.3 17u 1.3 17.001u 0 19u 0 19.001u 0.6)
rvref vref_source VREF 1k

* buffer and rail, with the rail current probed
xdut VDD 0 EN VREF OUT hulra
vrail OUT RAIL 0
xrail RAIL 0 hulra_rail

* divider alone, for its resistance at this corner
vdivider divider_top 0 1
xdivider divider_top divider_fb divider_fb 0 0 hulra_div

.tran 1n 26u
.control
run
write steps.raw time v(en) v(vref) v(out) i(vrail) i(vvdd) i(vdivider) v(divider_fb)
.endc
.end
