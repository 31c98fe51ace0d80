Hulra macromodel open-loop gain with a large-RC DC path

.model given hulra_model dc_gain=2e4 gbw=5e6 second_pole=20e6 divider_resistance=90e3 input_capacitance=0

vdd vdd 0 1.8
ven en 0 1.8
vref vref 0 dc 0.9 ac 1
nbuffer vdd 0 en vref inn out div_low given
rload out 0 90k
cload out 0 10p
rdc out inn 1g
cdc inn 0 1
rdiv div_low 0 1meg

.ac dec 10 0.1 100
.control
run
write model_gain.raw frequency v(out) v(vref)
.endc
.end
