* Timer whose pull-up stack drives no gate or port, for the energy deck tests
.subckt edeon_timer rbl sae vdd vss
Xtripp trip rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xtripn trip rbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xsaep sae trip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xloosep loose trip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends edeon_timer
