* Edeon bitline precharge
.subckt edeon_precharge bl blb pre_b vdd vss

* precharge devices
* Minimum width: each restores its own bitline from 0 V on the column load in
* about 1.84 ns at ss_1v62_m40c, against 2 ns allowed, and puts least gate on
* pre_b and least drain on the bitline.
Xcharge_bl bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcharge_blb blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* No equaliser: a read leaves one bitline near vdd, and a write drives one to
* 0 V, so each bitline is restored by its own device; the equaliser only added
* gate on pre_b.

.ends edeon_precharge
