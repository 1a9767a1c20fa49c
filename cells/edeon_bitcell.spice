* Edeon 6T bitcell
.subckt edeon_bitcell bl blb wl vdd vss

* access devices
* minimum: sets the cell ratio of 2 with the pull-downs, and still draws
* about 97 uA at ss_1v62_m40c
Xaccess_q bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71

* pull-downs
* twice the access width for read stability; the larger area also cuts
* their threshold mismatch by sqrt(2)
Xdown_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26
Xdown_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26

* pull-ups
* minimum width and twice minimum length, so an access device overpowers
* them on a write at fs_1v62_125c and they leak less
Xup_q q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xup_qb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends edeon_bitcell
