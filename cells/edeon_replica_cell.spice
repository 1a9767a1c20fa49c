* Edeon replica bitcell
.subckt edeon_replica_cell bl blb wl vdd vss

* The bitcell's devices and sizes, with q tied to vss, so the cell always
* reads 0 and pulls bl down while wl is high. The tie bypasses the q
* pull-down, so the access device alone sets the current, 1.3 to 1.35
* times a bitcell's read current over the corners.

* access devices
Xaccess_q bl wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71

* pull-downs
Xdown_q vss qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26
Xdown_qb qb vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26

* pull-ups
Xup_q vss qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xup_qb qb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends edeon_replica_cell
