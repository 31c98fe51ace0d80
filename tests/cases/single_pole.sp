* Output-stimulated gain of a single-pole amplifier

* Amplifier of 1000 with its pole at 1 kHz
vref ref 0 dc 0.6
vset set 0 dc 0.9 ac 1
e1 n1 0 ref inn 1000
r1 n1 out 1k
c1 out 0 159.1549n

* Auxiliary loop and 1000:1 divider into inn
eaux vos 0 out set 1e6
rtop vos inn 999k
rbottom inn ref 1k

* Same bench with the amplifier inputs swapped
e1s n1s 0 inns ref 1000
r1s n1s outs 1k
c1s outs 0 159.1549n
eauxs voss 0 outs set 1e6
rtops voss inns 999k
rbottoms inns ref 1k

.control
ac dec 20 0.1 1meg
write single_pole.raw v(out) v(vos) v(outs) v(voss)
set filetype=ascii
write single_pole_ascii.raw v(out) v(vos) v(outs) v(voss)
.endc
.end
