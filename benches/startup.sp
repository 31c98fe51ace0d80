Hulra bias start-up

.include ../spice/hulra_div.spice
.include ../spice/hulra_pd.spice
.include rail.spice
.param vdd=1.8
.csparam supply={vdd}

* starts: power-up with EN high, EN rising after the supply, and a supply dip with EN high
* The dip falls to 0.3 V in 0.5 us, stays 4.5 us and returns in 0.5 us, and the run ends 14.5 us after it.
* hulra_pd has a supply of its own, so the core's current is read alone.
vcore core_source 0 pwl(0 0 10u {vdd} 30u {vdd} 30.5u 0.3 35u 0.3 35.5u {vdd})
vcore_op core_op core_source dc 0
rcore core_op VDD 1
vpd pd_source 0 pwl(0 0 10u {vdd} 30u {vdd} 30.5u 0.3 35u 0.3 35.5u {vdd})
vpd_op pd_op pd_source dc 0
rpd pd_op VPD 1
ven en_source 0 pwl(0 0 10u {vdd} 15u {vdd} 15.001u 0 20u 0 20.001u {vdd})
ven_op en_op en_source dc 0
ren en_op EN 50
vvref vref_source 0 0.6
rvref vref_source VREF 1k
xpd VPD 0 EN HOLD HOLD_B VO1 CC_IN DIV_LOW CC_B RUN VREF FB R1_LOW hulra_pd
xcore VDD 0 HOLD HOLD_B CC_B VREF FB OUT VO1 CC_IN RUN hulra_core
xdiv OUT FB R1_LOW DIV_LOW 0 hulra_div
xrail OUT 0 hulra_rail

* estimated wire loads
* These are hulra_amp's routes between the blocks, so that OUT starts as it does inside hulra.
cw_cc_in CC_IN 0 10f
cw_fb FB 0 30f
cw_inn FB 0 20f
cw_r1_low R1_LOW 0 20f
cw_div_low DIV_LOW 0 20f
cw_hold HOLD 0 20f
cw_hold_b HOLD_B 0 20f
cw_run RUN 0 20f
cw_cc_b CC_B 0 20f

* forced operating point
* The same instance is first solved at full supply with EN high and pbias set near its working level, so the
* reference current carries this sample's own mismatch.
.nodeset v(xcore.pbias)={vdd-1.15}

* integrate with gear
* The trapezoidal rule makes the supply currents alternate from one time point to the next at ss and -40 C.
.options method=gear

.control
* solve the forced operating point
alter vcore_op dc = $&supply
alter vpd_op dc = $&supply
alter ven_op dc = $&supply
op
let forced = i(vcore_op)
set forced_current = "$&forced"

* run the three starts
alter vcore_op dc = 0
alter vpd_op dc = 0
alter ven_op dc = 0
save v(en) v(vdd) v(out) v(vref) i(vcore_op) v(xcore.start)
tran 1n 50u
let iforced = $forced_current + 0 * time
write startup.raw v(en) v(vdd) v(out) v(vref) i(vcore_op) iforced v(xcore.start)
.endc
.end
