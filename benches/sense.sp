* Edeon column periphery read bench

.include $ROOT/cells/edeon_io.spice

* Wire load scale, 1 unless the corner sets it
.param wire_scale=1

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* column stand-in: 16 fF for 16 access drains, 4.3 fF of wire, and a precharge, held off here,
* with the devices of cells/edeon_precharge.spice
.subckt column_standin bl blb pre_b vdd vss
Cbl bl vss 16f
Cblb blb vss 16f
Cwire_bl bl vss {4.3f*wire_scale}
Cwire_blb blb vss {4.3f*wire_scale}
Xprecharge_bl bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xprecharge_blb blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends column_standin

* bitlines at a 100 mV split below the precharge level
* The 20 kohm feeds set the levels at the operating point and leave the bitlines
* nearly floating while the amplifier resolves, as an open column would be.
Rbl_one bl_one bl_high 20k
Rblb_one blb_one bl_low 20k
Rbl_zero bl_zero bl_low 20k
Rblb_zero blb_zero bl_high 20k
Vbl_high bl_high 0 {vdd}
Vbl_low bl_low 0 {vdd - 0.1}

* control inputs
Vrst_n rst_n_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vsae sae_source 0 pwl(0 0 1n 0 1.05n {vdd})
Visolate isolate_source 0 pwl(0 0 0.9n 0 0.95n {vdd})
Xbuffer_rst_n rst_n_source vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xbuffer_sae sae_source vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
Xbuffer_isolate isolate_source vss vss vdd vdd isolate sky130_fd_sc_hd__buf_4
Xbuffer_low vss vss vss vdd vdd low sky130_fd_sc_hd__buf_2
Xbuffer_high vdd vss vss vdd vdd high sky130_fd_sc_hd__buf_2

* sae load of the 14 other amplifiers and its wire across them, 7 fF an
* amplifier, a margin over the 4.5 fF of the present tail and reset gates
* The wire stands in for the other slices at their extracted 6.22 fF of sae and
* 1.56 fF of isolate each, to every other net; the slices here carry their own.
Csae sae vss 103f
Cwire_sae sae vss {87.1f*wire_scale}

* isolate load of the other amplifiers, two 0.64 um gates each, and its wire
Cisolate isolate vss 34f
Cwire_isolate isolate vss {21.8f*wire_scale}

* bit reading one (bl above blb)
Xio_one bl_one blb_one low low isolate sae rst_n dout_one sense_one_b_one sense_zero_b_one vdd vss edeon_io
Xcolumn_one bl_one blb_one high vdd vss column_standin
Cdout_one dout_one vss 10f

* bit reading zero (blb above bl)
Xio_zero bl_zero blb_zero low low isolate sae rst_n dout_zero sense_one_b_zero sense_zero_b_zero vdd vss edeon_io
Xcolumn_zero bl_zero blb_zero high vdd vss column_standin
Cdout_zero dout_zero vss 10f

.tran 2p 3n

* figures
.meas tran resolve_one trig v(sae) val={vdd/2} rise=1 targ v(sense_one_b_one) val={vdd/2} fall=1
.meas tran resolve_zero trig v(sae) val={vdd/2} rise=1 targ v(sense_zero_b_zero) val={vdd/2} fall=1
.meas tran dout_rise trig v(sae) val={vdd/2} rise=1 targ v(dout_one) val={vdd/2} rise=1
.meas tran resolve_ps param='max(resolve_one, resolve_zero)*1e12'
.meas tran dout_ps param='dout_rise*1e12'
.meas tran losing_one_low min v(sense_zero_b_one) from=1n to=3n
.meas tran losing_zero_low min v(sense_one_b_zero) from=1n to=3n
.meas tran dout_zero_high max v(dout_zero) from=0.6n to=3n
.meas tran bl_one_low min v(bl_one) from=1n to=3n
.meas tran blb_one_low min v(blb_one) from=1n to=3n
.meas tran kick_mv param='max(vdd - bl_one_low, vdd - 0.1 - blb_one_low)*1e3'

.end
