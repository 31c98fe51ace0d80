Hulra charge kicks, a 1 pF sampler shared with OUT at several rates

.include hulra_blocks.spice
.include rail.spice
.param vdd=1.8
.param rate=1e5
.param kicks=5
.param first=3u
.param width=20n
.param last={first + (kicks - 1) / rate}

* supply, reference and enable
vvdd vdd_source 0 {vdd}
rvdd vdd_source VDD 1
vvref vref_source 0 0.6
rvref vref_source VREF 1k
ven en_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren en_source EN 50

xdut VDD 0 EN VREF OUT hulra
xrail OUT 0 hulra_rail

* sampler, ideal bench equipment
* The sampler is shared with OUT for width at each kick and held at 0 V between kicks. share is gated by a
* window that closes after the last kick, so the rail's recovery is seen undisturbed at the end.
vclock clock 0 pulse(0 1 {first} 1n 1n {width} {1 / rate})
vwindow window 0 pwl(0 1 {last + width + 5n} 1 {last + width + 6n} 0)
bshare share 0 v = v(clock) * v(window)
sshare OUT sample share 0 share_switch
sreset sample 0 0 share reset_switch
csample sample 0 1p
.model share_switch sw vt=0.65 vh=0.05 ron=10 roff=1e12
.model reset_switch sw vt=-0.3 vh=0.05 ron=10 roff=1e12

.control
set appendwrite
save v(en) v(out) v(vref) v(share)

* one run per rate, each from EN rising
* Each run ends 3 us after the last of the five kicks, so the stop time repeats first and kicks.
foreach kick_rate 1e5 2e5 5e5 1e6 2e6 5e6 1e7 2e7
  alterparam rate = $kick_rate
  reset
  let stop = 3e-6 + 4 / $kick_rate + 3e-6
  tran 2n $&stop
  write kick.raw time v(en) v(out) v(vref) v(share)
end
.endc
.end
