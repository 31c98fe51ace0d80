Hulra loop gain, gain-1.5 loop at 10 pF

.include hulra_blocks.spice
.include rail.spice
.param vdd=1.8

* voltage injection
* The loop is broken between FB and INN, a gate, so the Miller loop inside stays closed.
vvdd_v vdd_v_source 0 {vdd}
rvdd_v vdd_v_source VDD_V 1
vvref_v vref_v_source 0 0.6
rvref_v vref_v_source VREF_V 1k
ven_v en_v_source 0 {vdd}
ren_v en_v_source EN_V 50
xv VDD_V 0 EN_V VREF_V OUT_V FB_V INN_V hulra_amp
xrail_v OUT_V 0 hulra_rail
vinj_v INN_V FB_V dc 0 ac 1
iinj_v 0 FB_V dc 0 ac 0

* current injection
vvdd_i vdd_i_source 0 {vdd}
rvdd_i vdd_i_source VDD_I 1
vvref_i vref_i_source 0 0.6
rvref_i vref_i_source VREF_I 1k
ven_i en_i_source 0 {vdd}
ren_i en_i_source EN_I 50
xi VDD_I 0 EN_I VREF_I OUT_I FB_I INN_I hulra_amp
xrail_i OUT_I 0 hulra_rail
vinj_i INN_I FB_I dc 0 ac 0
iinj_i 0 FB_I dc 0 ac 1

.ac dec 50 10 1g
.control
run
write loop.raw frequency v(fb_v) i(vinj_v) v(fb_i) i(vinj_i)
.endc
.end
