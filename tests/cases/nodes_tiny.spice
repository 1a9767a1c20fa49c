* Small hierarchy for the node name tests
.subckt pair a b vdd vss
Xone a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xtwo b a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair
.subckt flat_pair a b vdd vss
X0 a b xhalf_q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 xhalf_q vss 1f
.ends flat_pair
.subckt top in out vdd vss
xleft in out vdd vss pair
xright in
+ out vdd vss flat_pair
.ends top
