* Tian probe on a known two-pole loop

* Loop of 1000 with poles at 1 kHz and 1.5 MHz
* x is the driving side behind 1 kOhm and inn the 4 kOhm load side, so
* neither injection alone gives the loop gain.
.subckt loop inn x
g1 n1 0 inn 0 1m
r1 n1 0 100k
c1 n1 0 1.591549n
g2 0 n2 n1 0 1m
r2 n2 0 12.5k
c2 n2 0 8.488264p
e3 n3 0 n2 0 1
rsource n3 x 1k
rload inn 0 4k
.ends

* Voltage and current runs
xvoltage innv xv loop
vinjv innv xv dc 0 ac 1
iinjv 0 xv dc 0 ac 0
xcurrent inni xi loop
vinji inni xi dc 0 ac 0
iinji 0 xi dc 0 ac 1

* Same runs with vinj turned round
xvoltages innvs xvs loop
vinjvs xvs innvs dc 0 ac 1
iinjvs 0 xvs dc 0 ac 0
xcurrents innis xis loop
vinjis xis innis dc 0 ac 0
iinjis 0 xis dc 0 ac 1

.control
ac dec 100 1 1g
write two_pole_loop.raw v(xv) i(vinjv) v(xi) i(vinji) v(xvs) i(vinjvs) v(xis) i(vinjis)
.endc
.end
