* Hulra power-down sequencer

.subckt hulra_pd vdd vss en hold hold_b vo1 cc_in div_low cc_b run vref fb r1_low

* Keep every PMOS at l=0.25 or longer and every logic NMOS at l=0.18. At l=0.15 and ff, 85 C a pfet_01v8
* leaks about 50 nA per um with vdd across it, which would use up the power-down current budget.

* enable buffer
xbuf1n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuf1p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xbuf2n en_buf en_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuf2p en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* delay the fall of en
* The weak pull-up charges the 2 x 2 um MIM for several ns, so a 3 ns EN gap never reaches the sequence at any
* corner (10 ns at ss, -40 C), and a longer one outlasts the turn-off. The MIM goes to vdd, so the filter powers
* up off.
xfiltn en_slow en_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfiltp en_slow en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfiltc vdd en_slow sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdlyn en_dly en_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdlyp en_dly en_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* on = en_buf or en_dly or (sw_cc and not run)
* Once sw_cc has closed, a turn-off waits for run, so vo1 has reached its preset level before the Miller
* capacitor is cut from it again.
xkeepn1 keep_b en_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepn2 keep_b en_dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepn3 keep_b sw_cc keep_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepn4 keep_mid run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepp1 keep_p1 en_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xkeepp2 keep_p2 en_dly keep_p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xkeepp3 keep_b sw_cc keep_p2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xkeepp4 keep_b run_b keep_p2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
* The 2 x 2 um MIM to vdd makes the latch power up off.
xkeepc vdd keep_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xonn on keep_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xonp on keep_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* sw_cc = on and hb_rise
xccan1 cc_b on cc_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xccan2 cc_mid hb_rise vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xccap1 cc_b on vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xccap2 cc_b hb_rise vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58

* drive sw_cc, 20 um switch gate plus delay chain
xccdn sw_cc cc_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xccdp sw_cc cc_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* delay sw_cc, four stages at l=0.8 for 1.6 ns at ff
xccd1n cc_dly1 sw_cc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xccd1p cc_dly1 sw_cc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26
xccd2n cc_dly2 cc_dly1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xccd2p cc_dly2 cc_dly1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26
xccd3n cc_dly3 cc_dly2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xccd3p cc_dly3 cc_dly2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26
xccd4n sw_cc_dly cc_dly3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xccd4p sw_cc_dly cc_dly3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26

* hold = not (on or sw_cc_dly)
* The delayed sw_cc gates hold, so vo1 is pulled down only after the Miller capacitor is isolated.
* The series PMOS are 6 um to drive 50 fF outside plus the pull-down and hold_b.
xholdn1 hold on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn2 hold sw_cc_dly vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp1 hold_mid on vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xholdp2 hold sw_cc_dly hold_mid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

* drive hold_b, 50 fF outside plus delay chain
xholdbn hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdbp hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* delay the rise of hold_b into hb_rise
* Every stage is reset at once by hold or hold_b, so hb_rise falls as soon as hold rises and rises only a full
* chain delay after hold last fell. A short EN pulse therefore cannot close sw_cc while vo1 is held. Only the
* rippling devices are long.
xhr1n hr1 hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhr1p hr1 hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhr2n1 hr2 hr1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhr2n2 hr2 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhr2p1 hr2_mid hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhr2p2 hr2 hr1 hr2_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhr3n1 hr3 hr2 hr3_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhr3n2 hr3_mid hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhr3p1 hr3 hr2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhr3p2 hr3 hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhr4n1 hb_rise hr3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhr4n2 hb_rise hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhr4p1 hr4_mid hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhr4p2 hb_rise hr3 hr4_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26

* run buffers
* run comes from the core's phase timer. run_b closes the pin, and the buffered run drives the two 20 um switch gates.
xrunbn run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrunbp run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrundn run_buf run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrundp run_buf run_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation switch, 500 Ohm at ss, -40 C, minimum l for low channel charge
xswcc vo1 sw_cc cc_in vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* charge cancelling dummy, about a third of the switch
* The dummy takes back the charge that the opening switch leaves on cc_in. Its gate is cc_dly1, which rises
* only after sw_cc has fallen, so the cancelling charge is not drawn through the switch while it is still on.
xdummy cc_in cc_dly1 cc_in vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* vo1 pull-down, below 10 mV against 20 uA
xpull vo1 hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* divider switch, 37 Ohm at ss, -40 C
* Keep l=0.15 here. Longer channels leak more in this model at ff, 85 C with 0.6 V across them.
xswdiv div_low run_buf vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vo1 kick at phase 2
* m6's channel and the preset's gate take about 60 mV off vo1 as phase 2 begins, and the MIM on boost returns that
* charge. boost is pulled up only for the few ns that rdly lags run, then floats, so the supply does not reach vo1
* through the MIM in operation. hold pulls it down after the output stage is cut, so turn-off gets no kick.
xrdlyn rdly run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrdlyp rdly run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrdlyc rdly vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xchargena charge_b run charge_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xchargenb charge_mid rdly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xchargepa charge_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xchargepb charge_b rdly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xboostp boost charge_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboostn boost hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkickc vo1 boost sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* fb pin to vref while off and in phase 1
* It has no voltage across it in operation, so it leaks nothing into fb.
xpin fb run_b vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* series switch from r1 to fb, closed in phase 2
* About 60 Ohm at tt and 130 Ohm at ss, -40 C with 0.6 V on its source, which moves out by vref times its
* resistance over r2 less the divider switch's share, under 1.5 mV.
xseries r1_low run_buf fb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends hulra_pd
