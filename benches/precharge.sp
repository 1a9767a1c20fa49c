* Bitline restore after a write
.include $ROOT/cells/edeon_column.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* Wire load scale, 1 unless the corner sets it
.param wire_scale=1

* control inputs through kit buffers
Vpre_in pre_in 0 pwl(0 0 0.5n 0 0.55n {vdd} 3.5n {vdd} 3.55n 0)
Xpre_buf pre_in vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_4
Vwe_in we_in 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
Xwe_buf we_in vss vss vdd vdd we sky130_fd_sc_hd__buf_2

* column under test, wordlines off
Xcolumn bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_b vdd vss edeon_column

* stand-in for the io: sense amplifier inputs and write driver drains
Cio_bl bl vss 10f
Cio_blb blb vss 10f

* stand-in write driver, discharges bl to 0 V
Xwrite bl we vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rest of the pre_b row: 15 more data precharges, the replica column's precharge
* and the row wire
Xrow1 row_bl1 row_blb1 pre_b vdd vss edeon_precharge
Xrow2 row_bl2 row_blb2 pre_b vdd vss edeon_precharge
Xrow3 row_bl3 row_blb3 pre_b vdd vss edeon_precharge
Xrow4 row_bl4 row_blb4 pre_b vdd vss edeon_precharge
Xrow5 row_bl5 row_blb5 pre_b vdd vss edeon_precharge
Xrow6 row_bl6 row_blb6 pre_b vdd vss edeon_precharge
Xrow7 row_bl7 row_blb7 pre_b vdd vss edeon_precharge
Xrow8 row_bl8 row_blb8 pre_b vdd vss edeon_precharge
Xrow9 row_bl9 row_blb9 pre_b vdd vss edeon_precharge
Xrow10 row_bl10 row_blb10 pre_b vdd vss edeon_precharge
Xrow11 row_bl11 row_blb11 pre_b vdd vss edeon_precharge
Xrow12 row_bl12 row_blb12 pre_b vdd vss edeon_precharge
Xrow13 row_bl13 row_blb13 pre_b vdd vss edeon_precharge
Xrow14 row_bl14 row_blb14 pre_b vdd vss edeon_precharge
Xrow15 row_bl15 row_blb15 pre_b vdd vss edeon_precharge
Xrow16 row_rbl pre_b vdd vss edeon_replica_precharge
* estimated wire load, a row of 17 drawn cells of 5.53 um at 0.1 fF/um
Cwire_pre pre_b vss {9.4f*wire_scale}

.tran 5p 6n

* restore time, pre_b falling to the last bitline within 10 mV of vdd
* With no equaliser the write leaves blb at vdd, so the last bitline back is
* taken from the lower of the two, which also counts a blb that never fell.
.meas tran pre_fall when v(pre_b)='vdd/2' fall=1
.meas tran bl_low min v(bl) from=2.5n to=3.5n
.meas tran blb_low min v(blb) from=2.5n to=6n
.meas tran bl_back when v(bl)='vdd-0.01' rise=last
.meas tran both_back when par('min(v(bl), v(blb))')='vdd-0.01' rise=last
.meas tran restore_ns param='(both_back - pre_fall)*1e9'
.end
