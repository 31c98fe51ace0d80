Hulra macromodel slewing as a follower

* The first stage is made fast, so the output stage's rise_current alone limits the slew.
.model limited hulra_model dc_gain=1e4 gbw=5e6 second_pole=20e6 stage1_slew=1e9 rise_current=50e-6 fall_current=50e-6
+ divider_resistance=90e3 input_capacitance=0

vdd vdd 0 1.8
ven en 0 1.8
vref vref 0 pwl(0 0.2 1u 0.2 1.001u 1.0)
nbuffer vdd 0 en vref out out div_low limited
rload out 0 90k
cload out 0 10p
rdiv div_low 0 1meg

.tran 1n 2u
.control
run
write model_slew.raw time v(out)
.endc
.end
