Hulra Miller capacitance at cc_in

.include hulra_blocks.spice
.param vdd=1.8

* core unpowered, OUT and vo1 at AC ground
* Every node sits at 0 V, so no junction is forward biased and the MIM is read as the kit models it.
xcore 0 0 0 0 0 0 0 OUT VO1 CC_IN RUN hulra_core
vout OUT 0 0
vvo1 VO1 0 0
vcc CC_IN 0 dc 0 ac 1

.ac lin 1 10k 10k
.control
run
write miller.raw frequency i(vcc)
.endc
.end
