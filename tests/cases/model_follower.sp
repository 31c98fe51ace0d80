Hulra macromodel as a single-pole follower

* A second pole and slew limits far out of the way leave one pole at GBW, 1 MHz.
.model single hulra_model dc_gain=1e4 gbw=1e6 second_pole=1e9 stage1_slew=1e9 rise_current=10e-3 fall_current=10e-3
+ divider_resistance=90e3 out_low=0 out_headroom=0 input_capacitance=0

vdd vdd 0 1.8
ven en 0 1.8
vref vref 0 pwl(0 0.5 1u 0.5 1.0001u 0.51)
nbuffer vdd 0 en vref out out div_low single
rload out 0 90k
cload out 0 10p
rdiv div_low 0 1meg

.tran 1n 3u
.control
run
write model_follower.raw time v(out) v(vref)
.endc
.end
