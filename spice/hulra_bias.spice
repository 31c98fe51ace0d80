* Hulra bias

.subckt hulra_bias vdd vss hold hold_b pbias start

* PMOS mirror
* Two unit devices a branch give 10 uA at tt, and xm4a and xm4b form the diode that sets pbias.
xm3a nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3b nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4a pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4b pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS pair, 1 to 4
* W/L of 2 keeps xm1 in moderate inversion, so xm2 needs under 0.3 V across it at ss and -40 C.
* L of 2 um is for output resistance and matching, and four copies of xm1 give K = 4.
xm1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a pbias nbias source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b pbias nbias source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c pbias nbias source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d pbias nbias source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Source resistor
* 36 um gives 8.6 kOhm for 10 uA. The standard 1.41 um width keeps the head resistance and the mismatch small.
xr1 source vss vss sky130_fd_pr__res_high_po w=1.41 l=36

* Start-up latch
* Hold arms the latch, and it trips once the detector units carry about 40 percent of their working current at
* ss and -40 C, so only the re-arm current flows after the start.
* The injection pulls pbias rather than nbias because it must stay on until the mirror conducts, and most of the charge sits on the loads on pbias.
* Two detector units keep the keeper and re-arm at about 60 percent of what they can source at ss and -40 C. With
* one, the operating point at ss and -40 C held a state with the latch untripped and the injection on.
xdetecta ready pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdetectb ready pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Two long devices in series make the keeper weak against the detector
xkeepa ready ready_b keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepb keep ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Re-arm pull-down, five 0.42/8 in series
* It drains ready when the bias dies with EN still high (a supply dip), so the latch fires again. About 1.4 uA at
* tt and 1.1 uA at ss, -40 C, well under what the working detector gives. Longer single devices stop the operating
* point at ss, -40 C, like the keeper did.
xrearma ready vdd rearm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrearmb rearm1 vdd rearm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrearmc rearm2 vdd rearm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrearmd rearm3 vdd rearm4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrearme rearm4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* A minimum device is enough to discharge ready during hold
xreset ready hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The 8 fF capacitors make the latch power up armed when the supply ramps with hold low.
xcready ready vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcready_b vdd ready_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Latch inverter
* Minimum logic devices, with the pfet twice as wide for a centred threshold.
xinvn ready_b ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Start gate, NOR of ready and hold
* Minimum nfets, and 0.84 um pfets so the series pair still raises start within 1 ns.
xnorna start ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnornb start hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnorpa nor_mid hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnorpb start ready nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Start-up injection
* L of 2 um limits the current overshoot after hold falls to under 2 times.
xstartup pbias start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Power-down pulls
* 1 um devices pull pbias with its OTA load, and nbias, to the rails within 10 ns.
xholdp pbias hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn nbias hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hulra_bias
