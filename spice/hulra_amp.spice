* Hulra amplifier with the feedback path open

.subckt hulra_amp VDD VSS EN VREF OUT FB INN
xcore VDD VSS hold hold_b cc_b VREF INN OUT vo1 cc_in run hulra_core
xdiv OUT FB r1_low div_low VSS hulra_div
xpd VDD VSS EN hold hold_b vo1 cc_in div_low cc_b run VREF FB r1_low hulra_pd

* estimated wire loads
* These stand for the routes between the blocks, which are not drawn. vo1 and OUT lost theirs once the core was
* drawn, since its extracted wiring (52 fF and 158 fF) holds most of those nets.
cw_cc_in cc_in VSS 10f
cw_fb FB VSS 30f
cw_inn INN VSS 20f
cw_r1_low r1_low VSS 20f
cw_div_low div_low VSS 20f
cw_hold hold VSS 20f
cw_hold_b hold_b VSS 20f
cw_run run VSS 20f
cw_cc_b cc_b VSS 20f
.ends hulra_amp
