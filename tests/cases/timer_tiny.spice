* Small timer for the energy deck tests
.subckt edeon_timer rbl sae done vdd vss
Xtripn trip rbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xtripp trip rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ inverter
Xsaep1 sae_mid trip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; top of a stack
Xsaep2 sae trip sae_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xsaen sae trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xdonep1 done_mid sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdonep2 done trip done_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdonep3 done rbl done_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xdonen done sae vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends edeon_timer
