* Bitcell read noise margin
Vdd vdd 0 {vdd}
Vss vss 0 0

* read condition
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 {vdd}
Xcell bl blb wl vdd vss edeon_bitcell

* forcing sources on the storage nodes
* Each source reaches its node through a resistor that the control block
* switches between 1 ohm (forcing) and 1 Tohm (released), so both curves
* come from the same mismatch sample of the same cell.
Vforce_q force_q 0 0
Rforce_q force_q xcell.q 1e12
Vforce_qb force_qb 0 0
Rforce_qb force_qb xcell.qb 1e12

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let step = supply / 400
set sweep_stop = $&supply
set sweep_step = $&step

* sweep qb and read q
alter rforce_qb = 1
dc vforce_qb 0 $sweep_stop $sweep_step
wrdata rsnm_q_curve.txt v(xcell.qb) v(xcell.q)

* sweep q and read qb
alter rforce_qb = 1e12
alter rforce_q = 1
dc vforce_q 0 $sweep_stop $sweep_step
wrdata rsnm_qb_curve.txt v(xcell.q) v(xcell.qb)
.endc

.end
