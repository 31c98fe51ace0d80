Hulra open-loop gain and PSRR+

.include hulra_blocks.spice
.include rail.spice
.param vdd=1.8

* gain, output-stimulated
* The ideal auxiliary amplifier holds OUT at vset, and INN is read through 1000:1 from its output.
* Its swing is limited to 50 V about VREF, so INN stays within 50 mV of VREF. An unlimited one lets the
* operating point settle where INN is far below ground and the pair's mobility model gives no current. Its gain
* of 1e5 keeps the operating point within reach of ngspice's stepping with the start clamp in the core.
vvdd_g vdd_g_source 0 {vdd}
rvdd_g vdd_g_source VDD_G 1
vvref_g vref_g_source 0 0.6
rvref_g vref_g_source VREF_G 1k
ven_g en_g_source 0 {vdd}
ren_g en_g_source EN_G 50
xg VDD_G 0 EN_G VREF_G OUT_G FB_G INN_G hulra_amp
xrail_g OUT_G 0 hulra_rail
vset_g set_g 0 dc 0.9 ac 1
baux_g vos_g 0 v = 0.6 + 50*tanh(2e3*(v(OUT_G) - v(set_g)))
rtop_g vos_g INN_G 999k
rbottom_g INN_G vref_g_source 1k

* PSRR+, output-stimulated
vvdd_p vdd_p_source 0 dc {vdd} ac 1
rvdd_p vdd_p_source VDD_P 1
vvref_p vref_p_source 0 0.6
rvref_p vref_p_source VREF_P 1k
ven_p en_p_source 0 {vdd}
ren_p en_p_source EN_P 50
xp VDD_P 0 EN_P VREF_P OUT_P FB_P INN_P hulra_amp
xrail_p OUT_P 0 hulra_rail
vset_p set_p 0 dc 0.9
baux_p vos_p 0 v = 0.6 + 50*tanh(2e3*(v(OUT_P) - v(set_p)))
rtop_p vos_p INN_P 999k
rbottom_p INN_P vref_p_source 1k

* gain, large-RC DC feedback
vvdd_gr vdd_gr_source 0 {vdd}
rvdd_gr vdd_gr_source VDD_GR 1
vvref_gr vref_gr_source 0 dc 0.6 ac 1
rvref_gr vref_gr_source VREF_GR 1k
ven_gr en_gr_source 0 {vdd}
ren_gr en_gr_source EN_GR 50
xgr VDD_GR 0 EN_GR VREF_GR OUT_GR FB_GR INN_GR hulra_amp
xrail_gr OUT_GR 0 hulra_rail
rdc_gr FB_GR INN_GR 1g
cdc_gr INN_GR 0 1

* PSRR+, large-RC DC feedback
vvdd_pr vdd_pr_source 0 dc {vdd} ac 1
rvdd_pr vdd_pr_source VDD_PR 1
vvref_pr vref_pr_source 0 0.6
rvref_pr vref_pr_source VREF_PR 1k
ven_pr en_pr_source 0 {vdd}
ren_pr en_pr_source EN_PR 50
xpr VDD_PR 0 EN_PR VREF_PR OUT_PR FB_PR INN_PR hulra_amp
xrail_pr OUT_PR 0 hulra_rail
rdc_pr FB_PR INN_PR 1g
cdc_pr INN_PR 0 1

* operating point help
* pbias starts near its working level in each copy. With the four copies, gmin and source stepping still found
* no solution at tt on the extracted core, so every node gets 1 TOhm to ground.
.nodeset v(xg.xcore.pbias)={vdd-1.15}
.nodeset v(xp.xcore.pbias)={vdd-1.15}
.nodeset v(xgr.xcore.pbias)={vdd-1.15}
.nodeset v(xpr.xcore.pbias)={vdd-1.15}
.options rshunt=1e12

.ac dec 20 1 1g
.control
run
write openloop.raw frequency v(out_g) v(vos_g) v(vdd_p) v(vos_p) v(out_gr) v(vref_gr) v(out_pr) v(vdd_pr)
.endc
.end
