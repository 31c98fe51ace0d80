Hulra bias start-up

.include hulra_blocks.spice
.include rail.spice
.param vdd=1.8

* forced operating point
* The .nodeset puts this copy in the working state, and its bias current is the reference for every start.
vvdd_f vdd_f_source 0 {vdd}
rvdd_f vdd_f_source VDD_F 1
vbias_f bias_f_source 0 {vdd}
rbias_f bias_f_source VBIAS_F 1
ven_f en_f_source 0 {vdd}
ren_f en_f_source EN_F 50
vvref_f vref_f_source 0 0.6
rvref_f vref_f_source VREF_F 1k
xpd_f VDD_F 0 EN_F HOLD_F HOLD_B_F VO1_F CC_IN_F DIV_LOW_F hulra_pd
xbias_f VBIAS_F 0 HOLD_F HOLD_B_F PBIAS_F hulra_bias
xota_f VDD_F 0 VREF_F FB_F OUT_F PBIAS_F VO1_F CC_IN_F hulra_ota
xdiv_f OUT_F FB_F DIV_LOW_F 0 hulra_div
xrail_f OUT_F 0 hulra_rail
.nodeset v(PBIAS_F)={vdd-1.15} v(xbias_f.nbias)=0.65

* starts: power-up with EN high, then EN rising after the supply
vvdd_s vdd_s_source 0 pwl(0 0 10u {vdd})
rvdd_s vdd_s_source VDD_S 1
vbias_s bias_s_source 0 pwl(0 0 10u {vdd})
rbias_s bias_s_source VBIAS_S 1
ven_s en_s_source 0 pwl(0 0 10u {vdd} 15u {vdd} 15.001u 0 20u 0 20.001u {vdd})
ren_s en_s_source EN_S 50
vvref_s vref_s_source 0 0.6
rvref_s vref_s_source VREF_S 1k
xpd_s VDD_S 0 EN_S HOLD_S HOLD_B_S VO1_S CC_IN_S DIV_LOW_S hulra_pd
xbias_s VBIAS_S 0 HOLD_S HOLD_B_S PBIAS_S hulra_bias
xota_s VDD_S 0 VREF_S FB_S OUT_S PBIAS_S VO1_S CC_IN_S hulra_ota
xdiv_s OUT_S FB_S DIV_LOW_S 0 hulra_div
xrail_s OUT_S 0 hulra_rail

* integrate with gear
* The trapezoidal rule makes the supply currents alternate from one time point to the next at ss and -40 C.
.options method=gear

.tran 1n 25u
.control
save v(en_s) v(vdd_s) i(vbias_f) i(vbias_s) @m.xbias_s.xstartup.msky130_fd_pr__nfet_01v8[id]
run
write startup.raw
.endc
.end
