* Hulra start-up clamp

.subckt hulra_clamp vdd vss hold start pbias vo1

* replica of the second stage's gate voltage
* One pbias unit into an m6 replica at the density of m6 gives vo1's operating level at ref. xrefshift lifts
* it by one VGS, so the clamp device turns on as vo1 falls below ref.
xrefp lift pbias vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefshift lift lift ref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref ref ref vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.09 as=1.09 pd=9.08 ps=9.08
xliftoff lift hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clamp device and its window switch
xclamp supply lift vo1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow supply closed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* window timer
* A small pbias-gated current charges timer after every bias start, so the window tracks the slew over corners.
* The 4 x 4 um MIM keeps the window near 0.15 us. A longer one holds vo1 up while a warm start recovers from its dip.
xtimerp timer pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtimerhold timer hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtimerstart timer start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtimerc timer vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* window logic
xopenn open timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xopenp open timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclosedn closed open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclosedp closed open vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends hulra_clamp
