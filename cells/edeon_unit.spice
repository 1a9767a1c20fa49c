* Edeon array unit
.subckt edeon_unit bl blb rbl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl pre_b vdd vss

* data column of bit 15
Xdata0 bl blb wl0 vdd vss edeon_bitcell
Xdata1 bl blb wl1 vdd vss edeon_bitcell
Xdata2 bl blb wl2 vdd vss edeon_bitcell
Xdata3 bl blb wl3 vdd vss edeon_bitcell
Xdata4 bl blb wl4 vdd vss edeon_bitcell
Xdata5 bl blb wl5 vdd vss edeon_bitcell
Xdata6 bl blb wl6 vdd vss edeon_bitcell
Xdata7 bl blb wl7 vdd vss edeon_bitcell
Xdata8 bl blb wl8 vdd vss edeon_bitcell
Xdata9 bl blb wl9 vdd vss edeon_bitcell
Xdata10 bl blb wl10 vdd vss edeon_bitcell
Xdata11 bl blb wl11 vdd vss edeon_bitcell
Xdata12 bl blb wl12 vdd vss edeon_bitcell
Xdata13 bl blb wl13 vdd vss edeon_bitcell
Xdata14 bl blb wl14 vdd vss edeon_bitcell
Xdata15 bl blb wl15 vdd vss edeon_bitcell
Xdata_precharge bl blb pre_b vdd vss edeon_precharge

* replica column, k = 4 cells on rwl
* The partner bitline rblb is used by nothing and has no precharge device; the
* replica column's precharge restores rbl alone.
Xreplica0 rbl rblb rwl vdd vss edeon_replica_cell
Xreplica1 rbl rblb rwl vdd vss edeon_replica_cell
Xreplica2 rbl rblb rwl vdd vss edeon_replica_cell
Xreplica3 rbl rblb rwl vdd vss edeon_replica_cell
Xreplica4 rbl rblb vss vdd vss edeon_replica_cell
Xreplica5 rbl rblb vss vdd vss edeon_replica_cell
Xreplica6 rbl rblb vss vdd vss edeon_replica_cell
Xreplica7 rbl rblb vss vdd vss edeon_replica_cell
Xreplica8 rbl rblb vss vdd vss edeon_replica_cell
Xreplica9 rbl rblb vss vdd vss edeon_replica_cell
Xreplica10 rbl rblb vss vdd vss edeon_replica_cell
Xreplica11 rbl rblb vss vdd vss edeon_replica_cell
Xreplica12 rbl rblb vss vdd vss edeon_replica_cell
Xreplica13 rbl rblb vss vdd vss edeon_replica_cell
Xreplica14 rbl rblb vss vdd vss edeon_replica_cell
Xreplica15 rbl rblb vss vdd vss edeon_replica_cell
Xreplica_precharge rbl pre_b vdd vss edeon_replica_precharge

.ends edeon_unit
