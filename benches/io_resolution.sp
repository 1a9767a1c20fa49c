* Edeon column periphery resolution bench

.include $ROOT/cells/edeon_io.spice

* Wire load scale, 1 unless the corner sets it
.param wire_scale=1

* read times
* The first read sets each output to the opposite of the bit that the second
* read measures, so both second reads move dout: after reset dout is 0, and a
* read of zero on a cleared latch would measure nothing.
.param first_isolate=0.9n
.param second_isolate=6.9n
.param sae_lead=0.1n
.param read_end=2.4n

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* column stand-in
* 16 access drains, drawn as the cell's off devices with the cell's drain
* areas, so their junctions follow the corner; the wordlines are low and each
* cell side holds a zero, which leaks most onto the bitline.
* 4.3 fF of bitline wire, as extracted from the drawn unit.
* The precharge devices of cells/edeon_precharge.spice, held off by pre_b.
.subckt column_side bitline wordline vss
Xaccess0 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess1 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess2 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess3 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess4 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess5 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess6 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess7 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess8 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess9 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess10 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess11 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess12 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess13 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess14 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Xaccess15 bitline wordline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.06 pd=1.42 ps=0.71
Cwire bitline vss {4.3f*wire_scale}
.ends column_side

.subckt column_standin bl blb pre_b wordline vdd vss
Xside_bl bl wordline vss column_side
Xside_blb blb wordline vss column_side
Xprecharge_bl bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xprecharge_blb blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends column_standin

* bitline feeds
* The split is set through 20 kohm, which with the column's capacitance is a
* time constant of about 0.4 ns: over the isolate edge and the decision each
* bitline is its own capacitance, as an open column is, and the isolation
* device's kick lands on that capacitance, not on a source.
* Between the reads the split reverses and settles within 0.1 mV by the
* second read, about 10 time constants later.
Rbl_one bl_one feed_rise 20k
Rblb_one blb_one feed_fall 20k
Rbl_zero bl_zero feed_fall 20k
Rblb_zero blb_zero feed_rise 20k
Vfeed_rise feed_rise 0 pwl(0 {vdd - 0.1} 2.6n {vdd - 0.1} 2.65n {vdd})
Vfeed_fall feed_fall 0 pwl(0 {vdd} 2.6n {vdd} 2.65n {vdd - 0.1})

* control inputs
* rst_n is released, then in each read isolate rises 0.1 ns ahead of sae, as
* the timer raises it from rbl one gate ahead; sae falls before isolate, as
* isolate waits for sae to fall.
Vrst_n rst_n_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
Visolate isolate_source 0 pwl(0 0 {first_isolate} 0 {first_isolate + 50p} {vdd}
+ {first_isolate + read_end + 0.2n} {vdd} {first_isolate + read_end + 0.25n} 0
+ {second_isolate} 0 {second_isolate + 50p} {vdd})
Vsae sae_source 0 pwl(0 0 {first_isolate + sae_lead} 0 {first_isolate + sae_lead + 50p} {vdd}
+ {first_isolate + read_end} {vdd} {first_isolate + read_end + 50p} 0
+ {second_isolate + sae_lead} 0 {second_isolate + sae_lead + 50p} {vdd})
Xbuffer_rst_n rst_n_source vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xbuffer_sae sae_source vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
Xbuffer_isolate isolate_source vss vss vdd vdd isolate sky130_fd_sc_hd__buf_4
Xbuffer_low vss vss vss vdd vdd low sky130_fd_sc_hd__buf_2
Xbuffer_high vdd vss vss vdd vdd high sky130_fd_sc_hd__buf_2

* sae load of the 14 other columns and its wire across the row
* 7 fF a column, a margin over the tail, reset and arming gates on sae.
Csae sae vss 103f
Cwire_sae sae vss {8.8f*wire_scale}

* isolate load of the other amplifiers, two 0.64 um gates each, and its wire
Cisolate isolate vss 34f
Cwire_isolate isolate vss {8.8f*wire_scale}

* bit reading one in the second read (bl above blb), zero in the first
Xio_one bl_one blb_one low low isolate sae rst_n dout_one sense_one_b_one sense_zero_b_one vdd vss edeon_io
Xcolumn_one bl_one blb_one high low vdd vss column_standin
Cdout_one dout_one vss 10f

* bit reading zero in the second read (blb above bl), one in the first
Xio_zero bl_zero blb_zero low low isolate sae rst_n dout_zero sense_one_b_zero sense_zero_b_zero vdd vss edeon_io
Xcolumn_zero bl_zero blb_zero high low vdd vss column_standin
Cdout_zero dout_zero vss 10f

.tran 2p 9.5n

* check the first read and the split at the second cut
.meas tran dout_one_before find v(dout_one) at={second_isolate}
.meas tran dout_zero_before find v(dout_zero) at={second_isolate}
.meas tran split_one_mv find par('(v(bl_one) - v(blb_one))*1e3') at={second_isolate}
.meas tran split_zero_mv find par('(v(blb_zero) - v(bl_zero))*1e3') at={second_isolate}

* time sae at vdd/2 to dout within 10% of vdd of its final level
.meas tran read_one trig v(sae) val={vdd/2} rise=2 targ v(dout_one) val={0.9*vdd} rise=1 td={second_isolate}
.meas tran read_zero trig v(sae) val={vdd/2} rise=2 targ v(dout_zero) val={0.1*vdd} fall=1 td={second_isolate}
.meas tran read_one_ns param='read_one*1e9'
.meas tran read_zero_ns param='read_zero*1e9'
.meas tran sae_to_dout_ns param='max(read_one, read_zero)*1e9'

* check the final levels
.meas tran dout_one_final find v(dout_one) at=9.5n
.meas tran dout_zero_final find v(dout_zero) at=9.5n

.end
