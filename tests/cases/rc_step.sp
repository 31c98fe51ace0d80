* RC step with tau of 1 us

vin in 0 pwl(0 0 1u 0 1.001u 0.9)
r1 in out 1k
c1 out 0 1n

.control
op
write rc_plots.raw v(out) v(in)
set appendwrite
ac dec 10 1k 10meg
write rc_plots.raw v(out)
tran 5n 30u 0 5n
write rc_plots.raw v(out) v(in) i(vin)
unset appendwrite
write rc_step.raw v(out) v(in) i(vin)
set filetype=ascii
write rc_step_ascii.raw v(out) v(in) i(vin)
set filetype=binary
ac dec 10 1k 10meg
write rc_twice_ac.raw v(out)
set appendwrite
ac dec 10 1k 10meg
write rc_twice_ac.raw v(out)
set filetype=ascii
unset appendwrite
write rc_plots_ascii.raw v(out)
set appendwrite
setplot tran1
write rc_plots_ascii.raw v(out) v(in) i(vin)
.endc
.end
