Hulra core loop gain, gain-1.5 loop at 10 pF

.include ../spice/hulra_div.spice
.include rail.spice
.param vdd=1.8

* core enabled with the compensation switch closed
* cc_in is tied to vo1 and hold is held low, so the core runs without hulra_pd.
vvdd_v vdd_v_source 0 {vdd}
rvdd_v vdd_v_source VDD_V 1
vhold_b_v hold_b_v 0 {vdd}
vvref_v vref_v_source 0 0.6
rvref_v vref_v_source VREF_V 1k
xcore_v VDD_V 0 0 hold_b_v 0 VREF_V INN_V OUT_V VO1_V VO1_V RUN_V hulra_core
xdiv_v OUT_V FB_V FB_V 0 0 hulra_div
xrail_v OUT_V 0 hulra_rail
vinj_v INN_V FB_V dc 0 ac 1
iinj_v 0 FB_V dc 0 ac 0

* current injection
vvdd_i vdd_i_source 0 {vdd}
rvdd_i vdd_i_source VDD_I 1
vhold_b_i hold_b_i 0 {vdd}
vvref_i vref_i_source 0 0.6
rvref_i vref_i_source VREF_I 1k
xcore_i VDD_I 0 0 hold_b_i 0 VREF_I INN_I OUT_I VO1_I VO1_I RUN_I hulra_core
xdiv_i OUT_I FB_I FB_I 0 0 hulra_div
xrail_i OUT_I 0 hulra_rail
vinj_i INN_I FB_I dc 0 ac 0
iinj_i 0 FB_I dc 0 ac 1

.ac dec 50 10 1g
.control
run
write core.raw frequency v(fb_v) i(vinj_i) v(out_v)
.endc
.end
