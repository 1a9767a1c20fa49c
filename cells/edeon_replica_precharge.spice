* Edeon replica bitline precharge
.subckt edeon_replica_precharge rbl pre_b vdd vss

* precharge device, as in edeon_precharge
* Only rbl is discharged, by the replica cells on rwl, so only rbl is restored.
* The partner bitline rblb of cells/edeon_unit.spice has no charge device:
* nothing reads it, and on every access the four cells on rwl join it to their
* qb, which the tie of q to vss holds at vdd.
Xcharge_rbl rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends edeon_replica_precharge
