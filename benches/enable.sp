Hulra EN gaps and pulses

.include hulra_blocks.spice
.include rail.spice
.param vdd=1.8

* supply ramp with EN low
vvdd vdd_source 0 pwl(0 0 2u {vdd})
rvdd vdd_source VDD 1
vvref vref_source 0 0.6
rvref vref_source VREF 1k

* start at 3 us, then EN low gaps and EN high pulses
* Running from 5 us, EN goes low for 3, 10, 30, 100 and 300 ns, each gap followed by 1.6 us high. From 13.443 us
* the buffer is off, and each pulse of 30, 50, 100 and 200 ns comes 1 us into an off interval, 1 us ahead of a
* full start of 1.6 us.
ven en_source 0 pwl(0 0 3u 0 3.001u {vdd}
+ 5u {vdd} 5.001u 0 5.003u 0 5.004u {vdd}
+ 6.603u {vdd} 6.604u 0 6.613u 0 6.614u {vdd}
+ 8.213u {vdd} 8.214u 0 8.243u 0 8.244u {vdd}
+ 9.843u {vdd} 9.844u 0 9.943u 0 9.944u {vdd}
+ 11.543u {vdd} 11.544u 0 11.843u 0 11.844u {vdd}
+ 13.443u {vdd} 13.444u 0
+ 14.443u 0 14.444u {vdd} 14.473u {vdd} 14.474u 0 15.473u 0 15.474u {vdd} 17.073u {vdd} 17.074u 0
+ 18.073u 0 18.074u {vdd} 18.123u {vdd} 18.124u 0 19.123u 0 19.124u {vdd} 20.723u {vdd} 20.724u 0
+ 21.723u 0 21.724u {vdd} 21.823u {vdd} 21.824u 0 22.823u 0 22.824u {vdd} 24.423u {vdd} 24.424u 0
+ 25.423u 0 25.424u {vdd} 25.623u {vdd} 25.624u 0 26.623u 0 26.624u {vdd} 28.223u {vdd} 28.224u 0)
ren en_source EN 50

xdut VDD 0 EN VREF OUT hulra
xrail OUT 0 hulra_rail

.tran 1n 28.8u
.control
save v(en) v(out) v(vref) v(xdut.xamp.cc_in)
run
write enable.raw time v(en) v(out) v(vref) v(xdut.xamp.cc_in)
.endc
.end
