Hulra macromodel with EN low and EN high

.model buffer hulra_model input_capacitance=0

vdd vdd 0 1.8
vref vref 0 0.6
vhold hold 0 0.5
vtop top 0 1

* EN low
ven_off en_off 0 0
noff vdd 0 en_off vref out_off out_off div_off buffer
rhold_off out_off hold 100k
coff out_off 0 10p
rtop_off div_off top 1meg

* EN high
ven_on en_on 0 1.8
non vdd 0 en_on vref out_on out_on div_on buffer
rhold_on out_on hold 100k
con out_on 0 10p
rtop_on div_on top 1meg

.tran 10n 10u
.control
run
write model_release.raw time v(out_off) v(div_off) v(out_on) v(div_on)
.endc
.end
