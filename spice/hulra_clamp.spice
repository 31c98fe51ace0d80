* Hulra start-up clamp and phase timer

.subckt hulra_clamp vdd vss hold cc_b start pbias vo1 out run run_b

* replica of the second stage's gate voltage
* Two pbias units into m6 replicas at the density of m6 give vo1's operating level at ref. xrefshift lifts
* it by one VGS, so the clamp device turns on as vo1 falls below ref. Two units rather than one charge lift,
* and with it the vo1 preset, twice as fast once the bias starts.
xrefpa lift pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefpb lift pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefshifta lift lift ref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefshiftb lift lift ref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefa ref ref vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.09 as=1.09 pd=9.08 ps=9.08
xrefb ref ref vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.09 as=1.09 pd=9.08 ps=9.08
xliftoff lift hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* phase timer
* A pbias-gated current charges phase once the compensation switch has closed, so phase 1 lasts a fixed share of
* the bias start over corners. run closes the output stage and releases fb. The timer is reset as soon as the
* compensation switch opens, so the output stage is cut while the bias still runs, and again when the bias re-arms
* after a supply dip, so that the restart runs the whole sequence.
xphasep phase pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphasehold phase cc_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphasestart phase start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphasec phase vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xphaseinvn phase_b phase vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xphaseinvp phase_b phase vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrunn run phase_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrunp run phase_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrunbn run_b run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrunbp run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pbias kick cancel
* At phase 2 load_supply returns to vdd and m7's channel forms from pbias, which lifts pbias by about 70 mV at
* tt. The falling run_b takes the same charge back through this MIM.
xkickc pbias run_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* vo1 preset in phase 1
* The follower draws its current from out, so the charge that it puts on cc_in returns to out through Cc and
* out does not move while the output stage is cut.
xpreset out preset_gate vo1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpresetpass lift run preset_gate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpresetrun preset_gate run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpresethold preset_gate hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clamp device and its window switch
xclamp supply lift vo1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow supply closed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* window timer
* A small pbias-gated current charges timer once phase 2 begins or the bias re-arms, so the window tracks the slew
* over corners. The 5 x 5 um MIM, with the timer's wiring, holds the window to about 0.2 us at tt, long enough to
* cover a cold start's slew at ss, -40 C. While it is open the clamp holds vo1 a few mV high, so a longer window
* delays every wake-up.
xtimerp timer pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimerhold timer run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtimerstart timer start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtimerc timer vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* window logic, open only in phase 2
xopenn open timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xopenp open timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclosedna closed open closed_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclosednb closed_mid run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclosedpa closed open vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclosedpb closed run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends hulra_clamp
