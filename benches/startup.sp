Hulra bias start-up

.include ../spice/hulra_div.spice
.include ../spice/hulra_pd.spice
.include rail.spice
.param vdd=1.8

* forced operating point
* The .nodeset puts this copy in the working state, and its core supply current is the reference for every start.
* hulra_pd has a supply of its own, so the core's current is read alone.
vcore_f core_f_source 0 {vdd}
rcore_f core_f_source VDD_F 1
vpd_f pd_f_source 0 {vdd}
rpd_f pd_f_source VPD_F 1
ven_f en_f_source 0 {vdd}
ren_f en_f_source EN_F 50
vvref_f vref_f_source 0 0.6
rvref_f vref_f_source VREF_F 1k
xpd_f VPD_F 0 EN_F HOLD_F HOLD_B_F VO1_F CC_IN_F DIV_LOW_F hulra_pd
xcore_f VDD_F 0 HOLD_F HOLD_B_F VREF_F FB_F OUT_F VO1_F CC_IN_F hulra_core
xdiv_f OUT_F FB_F DIV_LOW_F 0 hulra_div
xrail_f OUT_F 0 hulra_rail
.nodeset v(xcore_f.pbias)={vdd-1.15}

* starts: power-up with EN high, EN rising after the supply, and a supply dip with EN high
* The dip falls to 0.3 V in 0.5 us, stays 4.5 us and returns in 0.5 us, and the run ends 14.5 us after it.
vcore_s core_s_source 0 pwl(0 0 10u {vdd} 30u {vdd} 30.5u 0.3 35u 0.3 35.5u {vdd})
rcore_s core_s_source VDD_S 1
vpd_s pd_s_source 0 pwl(0 0 10u {vdd} 30u {vdd} 30.5u 0.3 35u 0.3 35.5u {vdd})
rpd_s pd_s_source VPD_S 1
ven_s en_s_source 0 pwl(0 0 10u {vdd} 15u {vdd} 15.001u 0 20u 0 20.001u {vdd})
ren_s en_s_source EN_S 50
vvref_s vref_s_source 0 0.6
rvref_s vref_s_source VREF_S 1k
xpd_s VPD_S 0 EN_S HOLD_S HOLD_B_S VO1_S CC_IN_S DIV_LOW_S hulra_pd
xcore_s VDD_S 0 HOLD_S HOLD_B_S VREF_S FB_S OUT_S VO1_S CC_IN_S hulra_core
xdiv_s OUT_S FB_S DIV_LOW_S 0 hulra_div
xrail_s OUT_S 0 hulra_rail

* integrate with gear
* The trapezoidal rule makes the supply currents alternate from one time point to the next at ss and -40 C.
.options method=gear

.tran 1n 50u
.control
save v(en_s) v(vdd_s) v(out_s) i(vcore_f) i(vcore_s) v(xcore_s.xbias.start)
run
write startup.raw
.endc
.end
