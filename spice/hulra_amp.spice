* Hulra amplifier with the feedback path open

.subckt hulra_amp VDD VSS EN VREF OUT FB INN
xcore VDD VSS hold hold_b VREF INN OUT vo1 cc_in hulra_core
xdiv OUT FB div_low VSS hulra_div
xpd VDD VSS EN hold hold_b vo1 cc_in div_low hulra_pd

* estimated wire loads
* These stand for routing between the blocks and are dropped once the blocks are drawn.
cw_vo1 vo1 VSS 20f
cw_cc_in cc_in VSS 10f
cw_fb FB VSS 30f
cw_inn INN VSS 20f
cw_out OUT VSS 50f
cw_div_low div_low VSS 20f
cw_hold hold VSS 20f
cw_hold_b hold_b VSS 20f
.ends hulra_amp
