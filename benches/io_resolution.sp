* Edeon column periphery resolution bench

.include $ROOT/cells/edeon_io.spice

* Wire load scale, 1 here; a corner's params do not override it (Crossing corners, Wire loads)
.param wire_scale=1

* read times
* Two reads a bit. One bit reads one, then zero: its first read arms the output
* latch after reset as it sets it, the slowest set, and its second read clears
* it. The other reads zero, which leaves the cleared latch low, then one, a set
* on an armed latch.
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
* The split is set through 20 kohm, which with the column's 14 fF is a time
* constant of about 0.3 ns: over the isolate edge each bitline is its own
* capacitance, as an open column is, and the isolation device's kick lands on
* that capacitance, not on a source.
* Between the reads the split reverses, and the inputs share their charge with
* the bitlines as isolate falls; the split is back within 1 mV of 100 mV by the
* second cut.
Rbl_down bl_down feed_fall 20k
Rblb_down blb_down feed_rise 20k
Rbl_up bl_up feed_rise 20k
Rblb_up blb_up feed_fall 20k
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
* sae through a buf_8, whose 8 um of pfet stand in for the timer's 6 um driver
Xbuffer_sae sae_source vss vss vdd vdd sae sky130_fd_sc_hd__buf_8
Xbuffer_isolate isolate_source vss vss vdd vdd isolate sky130_fd_sc_hd__buf_4
Xbuffer_low vss vss vss vdd vdd low sky130_fd_sc_hd__buf_2
Xbuffer_high vdd vss vss vdd vdd high sky130_fd_sc_hd__buf_2

* sae load of the 14 other columns and its wire across the row
* 7 fF a column, a margin over the tail, reset and arming gates on sae.
* The wire stands in for the other slices at their extracted 6.22 fF of sae and
* 1.56 fF of isolate each, to every other net; the slices here carry their own.
Csae sae vss 103f
Cwire_sae sae vss {87.1f*wire_scale}

* isolate load of the other amplifiers, two 0.64 um gates each, and its wire
Cisolate isolate vss 34f
Cwire_isolate isolate vss {21.8f*wire_scale}

* bit reading one (bl above blb), then zero
Xio_down bl_down blb_down low low isolate sae rst_n dout_down sense_one_b_down sense_zero_b_down vdd vss edeon_io
Xcolumn_down bl_down blb_down high low vdd vss column_standin
Cdout_down dout_down vss 10f

* bit reading zero (blb above bl), then one
Xio_up bl_up blb_up low low isolate sae rst_n dout_up sense_one_b_up sense_zero_b_up vdd vss edeon_io
Xcolumn_up bl_up blb_up high low vdd vss column_standin
Cdout_up dout_up vss 10f

.tran 2p 9.5n

* check the first reads and the splits at each cut
.meas tran dout_down_first find v(dout_down) at={second_isolate}
.meas tran dout_up_first find v(dout_up) at={second_isolate}
.meas tran split_first_mv find par('(v(bl_down) - v(blb_down))*1e3') at={first_isolate}
.meas tran split_second_mv find par('(v(bl_up) - v(blb_up))*1e3') at={second_isolate}

* time sae at vdd/2 to dout within 10% of vdd of its final level
.meas tran first_one trig v(sae) val={vdd/2} rise=1 targ v(dout_down) val={0.9*vdd} rise=1
.meas tran then_zero trig v(sae) val={vdd/2} rise=2 targ v(dout_down) val={0.1*vdd} fall=1 td={second_isolate}
.meas tran then_one trig v(sae) val={vdd/2} rise=2 targ v(dout_up) val={0.9*vdd} rise=1 td={second_isolate}
.meas tran first_one_ns param='first_one*1e9'
.meas tran then_zero_ns param='then_zero*1e9'
.meas tran then_one_ns param='then_one*1e9'
.meas tran sae_to_dout_ns param='max(max(first_one, then_zero), then_one)*1e9'

* check the final levels
.meas tran dout_down_final find v(dout_down) at=9.5n
.meas tran dout_up_final find v(dout_up) at=9.5n

.end
