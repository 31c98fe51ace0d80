* Hulra macromodel with its divider

* The parameters are set by .param lines ahead of this file.
.model hulra_macro hulra_model dc_gain={dc_gain} gbw={gbw} second_pole={second_pole} stage1_slew={stage1_slew}
+ rise_current={rise_current} fall_current={fall_current} out_low={out_low} out_headroom={out_headroom}
+ start_time={start_time} quiescent_current={quiescent_current} divider_resistance={divider_resistance}
+ miller_capacitance={miller_capacitance} off_conductance={off_conductance} supply_minimum={supply_minimum}

.subckt hulra_amp VDD VSS EN VREF OUT FB INN
nbuffer VDD VSS EN VREF INN OUT div_low hulra_macro
xdiv OUT FB FB div_low VSS hulra_div
cw_fb FB VSS 30f
cw_inn INN VSS 20f
cw_div_low div_low VSS 20f
.ends hulra_amp

.subckt hulra VDD VSS EN VREF OUT
xamp VDD VSS EN VREF OUT FB FB hulra_amp
.ends hulra
