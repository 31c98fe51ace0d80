Hulra load range, DC load at OUT from 30 uA sourced to 100 uA sunk

.include hulra_blocks.spice
.include rail.spice
.param vdd=1.8

* supply, reference and enable
vvdd vdd_source 0 {vdd}
rvdd vdd_source VDD 1
vvref vref_source 0 0.6
rvref vref_source VREF 1k
ven en_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren en_source EN 50

* buffer with a Tian probe between FB and INN
* The probe carries 0 V in the transient and at DC, so there the circuit is hulra itself. The loop is broken
* at a gate, as in the loop bench, so the Miller loop inside stays closed.
xdut VDD 0 EN VREF OUT FB INN hulra_amp
xrail OUT 0 hulra_rail
vinj INN FB dc 0 ac 1
iinj 0 FB dc 0 ac 0

* load in uA, positive into OUT
* Every level is ramped up from no load on the started buffer and back again, so each one is reached from the
* working state and has its own unloaded value just before it. The ramps take 0.2 us because the load stands
* for a mean current, not a kick.
vload load 0 dc 0 pwl(0 0 3u 0
+ 3.2u -30 5.2u -30 5.4u 0 6.2u 0
+ 6.4u -20 8.4u -20 8.6u 0 9.4u 0
+ 9.6u -10 11.6u -10 11.8u 0 12.6u 0
+ 12.8u 10 14.8u 10 15u 0 15.8u 0
+ 16u 25 18u 25 18.2u 0 19u 0
+ 19.2u 50 21.2u 50 21.4u 0 22.2u 0
+ 22.4u 75 24.4u 75 24.6u 0 25.4u 0
+ 25.6u 100 27.6u 100 27.8u 0 28.6u 0)
gload 0 OUT load 0 1u

.control
set appendwrite
save v(en) v(out) v(vref) v(load) v(fb) v(inn) i(vinj)

* load steps
tran 2n 28.6u
write load.raw time v(en) v(out) v(vref) v(load)

* Tian probe at the sourcing end
* EN is held at the level it reached in the transient. Each operating point is written ahead of its two probe
* runs, so the measure can check it against the transient at the same load.
let enable_high = v(en)[length(v(en)) - 1]
alter ven dc = enable_high
alter vload dc = -30
op
write load.raw v(out) v(vref) v(load)
ac dec 50 10 1g
write load.raw frequency v(fb) v(inn) i(vinj)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 10 1g
write load.raw frequency v(fb) v(inn) i(vinj)

* Tian probe at the sinking end
alter vinj acmag = 1
alter iinj acmag = 0
alter vload dc = 100
op
write load.raw v(out) v(vref) v(load)
ac dec 50 10 1g
write load.raw frequency v(fb) v(inn) i(vinj)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 50 10 1g
write load.raw frequency v(fb) v(inn) i(vinj)
.endc
.end
