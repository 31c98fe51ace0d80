* Hulra two-stage Miller OTA

.subckt hulra_ota vdd vss inp inn out pbias vo1 cc_in cs run run_b

* tail current source, 8 units of the bias mirror
* 40 uA into 2.8 pF slews the first stage at over twice OUT's rising slew, which a start needs against wind-up.
xm5a cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5b cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5c cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5d cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5e cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5f cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5g cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5h cs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair, two halves a side for the common centroid
* WL of 200 um2 a side keeps the pair's share of offset near 1.6 mV sigma at OUT.
* L = 4 holds the first-stage gain at ff and 85 C, where the lvt device's DIBL is worst.
* The n-well is tied to the common source: no body effect, so the tail keeps about 120 mV over VDSAT at ss, 1.62 V, -40 C.
xm1a d1 inn cs cs sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm1b d1 inn cs cs sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2a vo1 inp cs cs sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xm2b vo1 inp cs cs sky130_fd_pr__pfet_01v8_lvt w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58

* mirror load
* WL of 40 um2 a half keeps the mirror's share of offset small at 20 uA a side.
xm3a d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4a vo1 d1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4b vo1 d1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second stage driver, ten fingers for 100 uA
* 2.5 times the first core's width keeps vo1 low enough at 100 uA sunk that the compensation switch keeps its
* overdrive. L = 1.5 um balances the warm start's rise against its dip; L = 1 um dips too far at ff_hot.
xm6a out vo1 sink vss sky130_fd_pr__nfet_01v8 w=6.75 l=1.5 ad=1.96 as=1.96 pd=14.08 ps=14.08
xm6b out vo1 sink vss sky130_fd_pr__nfet_01v8 w=6.75 l=1.5 ad=1.96 as=1.96 pd=14.08 ps=14.08
xm6c out vo1 sink vss sky130_fd_pr__nfet_01v8 w=6.75 l=1.5 ad=1.96 as=1.96 pd=14.08 ps=14.08
xm6d out vo1 sink vss sky130_fd_pr__nfet_01v8 w=6.75 l=1.5 ad=1.96 as=1.96 pd=14.08 ps=14.08
xm6e out vo1 sink vss sky130_fd_pr__nfet_01v8 w=6.75 l=1.5 ad=1.96 as=1.96 pd=14.08 ps=14.08
xm6f out vo1 sink vss sky130_fd_pr__nfet_01v8 w=6.75 l=1.5 ad=1.96 as=1.96 pd=14.08 ps=14.08
xm6g out vo1 sink vss sky130_fd_pr__nfet_01v8 w=6.75 l=1.5 ad=1.96 as=1.96 pd=14.08 ps=14.08
xm6h out vo1 sink vss sky130_fd_pr__nfet_01v8 w=6.75 l=1.5 ad=1.96 as=1.96 pd=14.08 ps=14.08
xm6i out vo1 sink vss sky130_fd_pr__nfet_01v8 w=6.75 l=1.5 ad=1.96 as=1.96 pd=14.08 ps=14.08
xm6j out vo1 sink vss sky130_fd_pr__nfet_01v8 w=6.75 l=1.5 ad=1.96 as=1.96 pd=14.08 ps=14.08

* second stage load, 20 units for 100 uA
* Their sources are cut from vdd rather than their drains from out, since no PMOS conducts at out's level at
* ss and -40 C. The gates stay on pbias, because switching that line collapses the bias.
xm7_1 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_2 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_3 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_4 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_5 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_6 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_7 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_8 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_9 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_10 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_11 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_12 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_13 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_14 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_15 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_16 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_17 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_18 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_19 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm7_20 out pbias load_supply vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output stage cuts, closed in phase 2
* 40 um keeps the sink cut near 15 Ohm at ss and -40 C, small against the nulling resistance. The source cut is
* 80 um because every 10 mV across it costs m7 about 10 % of its current, and with it the sourcing end's margin.
* A wider one leaves more charge on load_supply, which reaches out as the stage turns off.
xcutn sink run vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcutp load_supply run_b vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

* compensation, nulling resistor then Miller capacitor
* Cc scales with the tail to keep GBW, as two equal MIM units, and Rz is shortened to match the wider m6.
* The bottom plate (c1) goes to out, the low-impedance side, to keep its substrate load off ccm.
xrz cc_in ccm vss sky130_fd_pr__res_high_po w=1.41 l=12
xcca ccm out sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xccb ccm out sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5

.ends hulra_ota
