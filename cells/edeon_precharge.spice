* Edeon bitline precharge
.subckt edeon_precharge bl blb pre_b vdd vss

* precharge devices
* restore a bitline from 0 V on the column load in about 0.8 ns at
* ss_1v62_m40c, against 2 ns allowed
Xcharge_bl bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xcharge_blb blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* equaliser
* minimum, since it only shares charge while the precharge devices restore
Xequalise bl pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends edeon_precharge
