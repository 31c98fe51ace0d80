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

.tran 2n 5u
.control
save time v(en) v(out) v(vref) v(xdut.xamp.xcore.xota.cs) v(xdut.xamp.xcore.xota.vo1)
+ @m.xdut.xamp.xcore.xota.xm2a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xamp.xcore.xota.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xamp.xcore.xota.xm5a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xamp.xcore.xota.xm5a.msky130_fd_pr__pfet_01v8[vdsat]
run
write accuracy.raw
.endc
.end
