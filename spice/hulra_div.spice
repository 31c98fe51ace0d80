* Hulra feedback divider

.subckt hulra_div out fb r1_low div_low vss

* r1, one unit
* Each unit is 30 kOhm at tt: 1.41 um wide, 182 um2, for 0.15 % sigma against its neighbours.
* Its lower end is a port, since the series switch that cuts it from fb while off sits in hulra_pd.
xr1 out r1_low vss sky130_fd_pr__res_high_po w=1.41 l=129

* r2, two units in series
xr2a fb mid vss sky130_fd_pr__res_high_po w=1.41 l=129
xr2b mid div_low vss sky130_fd_pr__res_high_po w=1.41 l=129

* dummy units at both ends of the row
xdummy1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=129
xdummy2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=129

* feed-forward capacitor from out to fb
* About twice the input capacitance of the pair, so the divider stays near 2/3 up to the loop crossover and the
* feedback-node pole drops out. While off it holds out minus vref across it.
xcff out fb sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends hulra_div
