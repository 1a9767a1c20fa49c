* Array unit bitline split at the replica trip
.include $ROOT/cells/edeon_unit.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* Wire load scale, 1 unless the corner sets it
.param wire_scale=1

* control inputs through kit buffers
* The wordline buffers stand in for the wordline drivers of the decoder.
Vpre_in pre_in 0 pwl(0 0 0.5n 0 0.55n {vdd})
Xpre_buf pre_in vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_4
Vwl_in wl_in 0 pwl(0 0 1n 0 1.05n {vdd})
Xwl_buf wl_in vss vss vdd vdd wl0 sky130_fd_sc_hd__buf_4
Xrwl_buf wl_in vss vss vdd vdd rwl sky130_fd_sc_hd__buf_4

* unit under test, word 0 and the replica wordline
Xunit bl blb rbl wl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl pre_b vdd vss edeon_unit

* stand-in for the rest of a row: 15 data cells of two access gates each,
* and the row wire of 17 drawn cells of 5.53 um at 0.1 fF/um
Crow_wl0 wl0 vss 20.3f
Crow_rwl rwl vss 20.3f
Cwire_wl0 wl0 vss {9.4f*wire_scale}
Cwire_rwl rwl vss {9.4f*wire_scale}

* stand-in for the io: sense amplifier inputs and write driver drains
Cio_bl bl vss 10f
Cio_blb blb vss 10f

* stand-in for the timer's trip inverter on rbl
Ctrip rbl vss 2f

* word 0 holds 1 so blb falls, the other words hold 0 and leak against it
.ic v(xunit.xdata0.q)={vdd} v(xunit.xdata0.qb)=0
.ic v(xunit.xdata1.q)=0 v(xunit.xdata1.qb)={vdd}
.ic v(xunit.xdata2.q)=0 v(xunit.xdata2.qb)={vdd}
.ic v(xunit.xdata3.q)=0 v(xunit.xdata3.qb)={vdd}
.ic v(xunit.xdata4.q)=0 v(xunit.xdata4.qb)={vdd}
.ic v(xunit.xdata5.q)=0 v(xunit.xdata5.qb)={vdd}
.ic v(xunit.xdata6.q)=0 v(xunit.xdata6.qb)={vdd}
.ic v(xunit.xdata7.q)=0 v(xunit.xdata7.qb)={vdd}
.ic v(xunit.xdata8.q)=0 v(xunit.xdata8.qb)={vdd}
.ic v(xunit.xdata9.q)=0 v(xunit.xdata9.qb)={vdd}
.ic v(xunit.xdata10.q)=0 v(xunit.xdata10.qb)={vdd}
.ic v(xunit.xdata11.q)=0 v(xunit.xdata11.qb)={vdd}
.ic v(xunit.xdata12.q)=0 v(xunit.xdata12.qb)={vdd}
.ic v(xunit.xdata13.q)=0 v(xunit.xdata13.qb)={vdd}
.ic v(xunit.xdata14.q)=0 v(xunit.xdata14.qb)={vdd}
.ic v(xunit.xdata15.q)=0 v(xunit.xdata15.qb)={vdd}

.tran 5p 3n

* split and trip time at the replica trip
.meas tran wl_rise when v(wl0)='vdd/2' rise=1
.meas tran rbl_trip when v(rbl)='vdd/2' fall=1
.meas tran split_mv find par('abs(v(bl)-v(blb))*1000') when v(rbl)='vdd/2' fall=1
.meas tran trip_ns param='(rbl_trip - wl_rise)*1e9'
.end
