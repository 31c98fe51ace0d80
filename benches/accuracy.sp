Hulra output error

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

xdut VDD 0 EN VREF OUT hulra
xrail OUT 0 hulra_rail

* saturation replicas
* Bench copies of a pair half and a tail unit sit at the core's node voltages, so their vdsat gives the margins
* without probing a device inside the drawn core. Their own mismatch draw moves vdsat by well under a millivolt.
bcs rep_cs 0 v=v(xdut.xamp.xcore.cs)
bvo1 rep_vo1 0 v=v(xdut.xamp.vo1)
bpbias rep_pbias 0 v=v(xdut.xamp.xcore.pbias)
bvdd rep_vdd 0 v=v(VDD)
bvref rep_vref 0 v=v(VREF)
xpair rep_vo1 rep_vref rep_cs rep_cs sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xtail rep_cs rep_pbias rep_vdd rep_vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.tran 2n 5u
.control
save time v(en) v(out) v(vref)
+ @m.xpair.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xpair.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xtail.msky130_fd_pr__pfet_01v8[vds] @m.xtail.msky130_fd_pr__pfet_01v8[vdsat]
run
write accuracy.raw
.endc
.end
