* Edeon precharge against the slowest amplifier

.include $ROOT/cells/edeon_io.spice

* Estimated wire loads scale with wire_scale, 1 except at the wire-load crossings.
.param wire_scale=1

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* column stand-in: 16 fF for 16 access drains and 4.3 fF of wire
.subckt column_load bl blb vss
Cbl bl vss 16f
Cblb blb vss 16f
Cwire_bl bl vss {4.3f*wire_scale}
Cwire_blb blb vss {4.3f*wire_scale}
.ends column_load

* bitline levels
* The split is the smallest seen at sae over the corners, 838 mV. A 3 sigma
* offset of 32 mV (3 x 10.7 mV at tt_1v80_27c) is set as a skew of the split:
* amplifier 0, whose outputs tell the timer to precharge, gets the split plus
* the offset, and the other 15 get the split minus it. Every amplifier sees sae
* at once here, while in the macro amplifier 0 sees it last. The 20 kohm feeds
* leave the bitlines nearly floating while the amplifiers resolve.
.param split_fast = 0.870
.param split_slow = 0.806
Vlow_fast low_fast vdd dc {-split_fast}
Vlow_slow low_slow vdd dc {-split_slow}
Vhigh high vdd dc 0

* access request, cleared by done as the input register does
* and2b stands in for the register's asynchronous clear, and is faster.
Vstart start_source 0 pwl(0 0 0.3n 0 0.4n {vdd})
Xbuffer_start start_source vss vss vdd vdd start sky130_fd_sc_hd__buf_2
Xaccess done start vss vss vdd vdd acc_q sky130_fd_sc_hd__and2b_1

* replica bitline and wordline, falling together at 3 ns
* rwl falls with rbl, earlier than in the macro, so that the amplifier alone
* holds the precharge back.
Vreplica replica_source 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
Xbuffer_rbl replica_source vss vss vdd vdd rbl sky130_fd_sc_hd__buf_2
Xbuffer_rwl replica_source vss vss vdd vdd rwl sky130_fd_sc_hd__buf_2

* reset released, read
Xbuffer_rst_n vdd vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xbuffer_low vss vss vss vdd vdd low sky130_fd_sc_hd__buf_2

* timer and its loads
Xtimer acc_q low low low rst_n rbl rwl sense_one_b0 sense_zero_b0 wl_en sae isolate we_en0 we_en1 pre_b done vdd vss edeon_timer
Cwl_en wl_en vss 80f $ 17 NAND3 inputs
Cwire_wl_en wl_en vss {5f*wire_scale} $ down 16 rows of the decoder
Cwe_en0 we_en0 vss 90f $ 8 write drivers
Cwire_we_en0 we_en0 vss {4.4f*wire_scale} $ across 8 write drivers
Cwe_en1 we_en1 vss 90f $ 8 write drivers
Cwire_we_en1 we_en1 vss {4.4f*wire_scale} $ across 8 write drivers
* sae and isolate carry their wire in the 16 extracted edeon_io slices. Their
* write enables are held low, so we_en0 and we_en1 keep their estimates.
Cwire_pre_b pre_b vss {9.4f*wire_scale} $ across 17 columns
Cwire_done done vss {3f*wire_scale} $ to the register
Xprecharge_replica rbl_dummy pre_b vdd vss edeon_replica_precharge
Crbl_dummy rbl_dummy vss 25f

* amplifier 0, reading one at the split plus the offset
Rbl0 bl0 high 20k
Rblb0 blb0 low_fast 20k
Xio0 bl0 blb0 low low isolate sae rst_n dout0 sense_one_b0 sense_zero_b0 vdd vss edeon_io
Xcolumn0 bl0 blb0 vss column_load
Xprecharge0 bl0 blb0 pre_b vdd vss edeon_precharge
Cdout0 dout0 vss 10f

* amplifier 1, reading zero at the split minus the offset
Rbl1 bl1 low_slow 20k
Rblb1 blb1 high 20k
Xio1 bl1 blb1 low low isolate sae rst_n dout1 sense_one_b1 sense_zero_b1 vdd vss edeon_io
Xcolumn1 bl1 blb1 vss column_load
Xprecharge1 bl1 blb1 pre_b vdd vss edeon_precharge
Cdout1 dout1 vss 10f

* amplifier 2, reading one at the split minus the offset
Rbl2 bl2 high 20k
Rblb2 blb2 low_slow 20k
Xio2 bl2 blb2 low low isolate sae rst_n dout2 sense_one_b2 sense_zero_b2 vdd vss edeon_io
Xcolumn2 bl2 blb2 vss column_load
Xprecharge2 bl2 blb2 pre_b vdd vss edeon_precharge
Cdout2 dout2 vss 10f

* amplifier 3, reading zero at the split minus the offset
Rbl3 bl3 low_slow 20k
Rblb3 blb3 high 20k
Xio3 bl3 blb3 low low isolate sae rst_n dout3 sense_one_b3 sense_zero_b3 vdd vss edeon_io
Xcolumn3 bl3 blb3 vss column_load
Xprecharge3 bl3 blb3 pre_b vdd vss edeon_precharge
Cdout3 dout3 vss 10f

* amplifier 4, reading one at the split minus the offset
Rbl4 bl4 high 20k
Rblb4 blb4 low_slow 20k
Xio4 bl4 blb4 low low isolate sae rst_n dout4 sense_one_b4 sense_zero_b4 vdd vss edeon_io
Xcolumn4 bl4 blb4 vss column_load
Xprecharge4 bl4 blb4 pre_b vdd vss edeon_precharge
Cdout4 dout4 vss 10f

* amplifier 5, reading zero at the split minus the offset
Rbl5 bl5 low_slow 20k
Rblb5 blb5 high 20k
Xio5 bl5 blb5 low low isolate sae rst_n dout5 sense_one_b5 sense_zero_b5 vdd vss edeon_io
Xcolumn5 bl5 blb5 vss column_load
Xprecharge5 bl5 blb5 pre_b vdd vss edeon_precharge
Cdout5 dout5 vss 10f

* amplifier 6, reading one at the split minus the offset
Rbl6 bl6 high 20k
Rblb6 blb6 low_slow 20k
Xio6 bl6 blb6 low low isolate sae rst_n dout6 sense_one_b6 sense_zero_b6 vdd vss edeon_io
Xcolumn6 bl6 blb6 vss column_load
Xprecharge6 bl6 blb6 pre_b vdd vss edeon_precharge
Cdout6 dout6 vss 10f

* amplifier 7, reading zero at the split minus the offset
Rbl7 bl7 low_slow 20k
Rblb7 blb7 high 20k
Xio7 bl7 blb7 low low isolate sae rst_n dout7 sense_one_b7 sense_zero_b7 vdd vss edeon_io
Xcolumn7 bl7 blb7 vss column_load
Xprecharge7 bl7 blb7 pre_b vdd vss edeon_precharge
Cdout7 dout7 vss 10f

* amplifier 8, reading one at the split minus the offset
Rbl8 bl8 high 20k
Rblb8 blb8 low_slow 20k
Xio8 bl8 blb8 low low isolate sae rst_n dout8 sense_one_b8 sense_zero_b8 vdd vss edeon_io
Xcolumn8 bl8 blb8 vss column_load
Xprecharge8 bl8 blb8 pre_b vdd vss edeon_precharge
Cdout8 dout8 vss 10f

* amplifier 9, reading zero at the split minus the offset
Rbl9 bl9 low_slow 20k
Rblb9 blb9 high 20k
Xio9 bl9 blb9 low low isolate sae rst_n dout9 sense_one_b9 sense_zero_b9 vdd vss edeon_io
Xcolumn9 bl9 blb9 vss column_load
Xprecharge9 bl9 blb9 pre_b vdd vss edeon_precharge
Cdout9 dout9 vss 10f

* amplifier 10, reading one at the split minus the offset
Rbl10 bl10 high 20k
Rblb10 blb10 low_slow 20k
Xio10 bl10 blb10 low low isolate sae rst_n dout10 sense_one_b10 sense_zero_b10 vdd vss edeon_io
Xcolumn10 bl10 blb10 vss column_load
Xprecharge10 bl10 blb10 pre_b vdd vss edeon_precharge
Cdout10 dout10 vss 10f

* amplifier 11, reading zero at the split minus the offset
Rbl11 bl11 low_slow 20k
Rblb11 blb11 high 20k
Xio11 bl11 blb11 low low isolate sae rst_n dout11 sense_one_b11 sense_zero_b11 vdd vss edeon_io
Xcolumn11 bl11 blb11 vss column_load
Xprecharge11 bl11 blb11 pre_b vdd vss edeon_precharge
Cdout11 dout11 vss 10f

* amplifier 12, reading one at the split minus the offset
Rbl12 bl12 high 20k
Rblb12 blb12 low_slow 20k
Xio12 bl12 blb12 low low isolate sae rst_n dout12 sense_one_b12 sense_zero_b12 vdd vss edeon_io
Xcolumn12 bl12 blb12 vss column_load
Xprecharge12 bl12 blb12 pre_b vdd vss edeon_precharge
Cdout12 dout12 vss 10f

* amplifier 13, reading zero at the split minus the offset
Rbl13 bl13 low_slow 20k
Rblb13 blb13 high 20k
Xio13 bl13 blb13 low low isolate sae rst_n dout13 sense_one_b13 sense_zero_b13 vdd vss edeon_io
Xcolumn13 bl13 blb13 vss column_load
Xprecharge13 bl13 blb13 pre_b vdd vss edeon_precharge
Cdout13 dout13 vss 10f

* amplifier 14, reading one at the split minus the offset
Rbl14 bl14 high 20k
Rblb14 blb14 low_slow 20k
Xio14 bl14 blb14 low low isolate sae rst_n dout14 sense_one_b14 sense_zero_b14 vdd vss edeon_io
Xcolumn14 bl14 blb14 vss column_load
Xprecharge14 bl14 blb14 pre_b vdd vss edeon_precharge
Cdout14 dout14 vss 10f

* amplifier 15, reading zero at the split minus the offset
Rbl15 bl15 low_slow 20k
Rblb15 blb15 high 20k
Xio15 bl15 blb15 low low isolate sae rst_n dout15 sense_one_b15 sense_zero_b15 vdd vss edeon_io
Xcolumn15 bl15 blb15 vss column_load
Xprecharge15 bl15 blb15 pre_b vdd vss edeon_precharge
Cdout15 dout15 vss 10f

.tran 2p 6n

* figures
* An amplifier has resolved when its falling output crosses vdd/2. The precharge
* begins when pre_b falls through 90% of vdd. margin_ps runs from the last of
* amplifiers 1 to 15 to the start of the precharge, and lost_outputs counts those
* whose high output fell below vdd/2 afterwards.
.meas tran sae_fire when v(sae)='vdd/2' rise=1
.meas tran precharge_start when v(pre_b)='0.9*vdd' fall=1
.meas tran resolved0 when v(sense_one_b0)='vdd/2' fall=1
.meas tran resolved1 when v(sense_zero_b1)='vdd/2' fall=1
.meas tran kept1 min v(sense_one_b1) from=3n to=6n
.meas tran resolved2 when v(sense_one_b2)='vdd/2' fall=1
.meas tran kept2 min v(sense_zero_b2) from=3n to=6n
.meas tran resolved3 when v(sense_zero_b3)='vdd/2' fall=1
.meas tran kept3 min v(sense_one_b3) from=3n to=6n
.meas tran resolved4 when v(sense_one_b4)='vdd/2' fall=1
.meas tran kept4 min v(sense_zero_b4) from=3n to=6n
.meas tran resolved5 when v(sense_zero_b5)='vdd/2' fall=1
.meas tran kept5 min v(sense_one_b5) from=3n to=6n
.meas tran resolved6 when v(sense_one_b6)='vdd/2' fall=1
.meas tran kept6 min v(sense_zero_b6) from=3n to=6n
.meas tran resolved7 when v(sense_zero_b7)='vdd/2' fall=1
.meas tran kept7 min v(sense_one_b7) from=3n to=6n
.meas tran resolved8 when v(sense_one_b8)='vdd/2' fall=1
.meas tran kept8 min v(sense_zero_b8) from=3n to=6n
.meas tran resolved9 when v(sense_zero_b9)='vdd/2' fall=1
.meas tran kept9 min v(sense_one_b9) from=3n to=6n
.meas tran resolved10 when v(sense_one_b10)='vdd/2' fall=1
.meas tran kept10 min v(sense_zero_b10) from=3n to=6n
.meas tran resolved11 when v(sense_zero_b11)='vdd/2' fall=1
.meas tran kept11 min v(sense_one_b11) from=3n to=6n
.meas tran resolved12 when v(sense_one_b12)='vdd/2' fall=1
.meas tran kept12 min v(sense_zero_b12) from=3n to=6n
.meas tran resolved13 when v(sense_zero_b13)='vdd/2' fall=1
.meas tran kept13 min v(sense_one_b13) from=3n to=6n
.meas tran resolved14 when v(sense_one_b14)='vdd/2' fall=1
.meas tran kept14 min v(sense_zero_b14) from=3n to=6n
.meas tran resolved15 when v(sense_zero_b15)='vdd/2' fall=1
.meas tran kept15 min v(sense_one_b15) from=3n to=6n
.meas tran bl0_at_sae find v(bl0) when v(sae)='vdd/2' rise=1
.meas tran blb0_at_sae find v(blb0) when v(sae)='vdd/2' rise=1
.meas tran split_fast_mv param='(bl0_at_sae - blb0_at_sae)*1e3'
.meas tran bl1_at_sae find v(bl1) when v(sae)='vdd/2' rise=1
.meas tran blb1_at_sae find v(blb1) when v(sae)='vdd/2' rise=1
.meas tran split_slow_mv param='(blb1_at_sae - bl1_at_sae)*1e3'
.meas tran resolve0_ps param='(resolved0 - sae_fire)*1e12'
.meas tran slowest_resolve_ps param='(max(resolved15, max(resolved14, max(resolved13, max(resolved12, max(resolved11, max(resolved10, max(resolved9, max(resolved8, max(resolved7, max(resolved6, max(resolved5, max(resolved4, max(resolved3, max(resolved2, resolved1)))))))))))))) - sae_fire)*1e12'
.meas tran margin_ps param='(precharge_start - max(resolved15, max(resolved14, max(resolved13, max(resolved12, max(resolved11, max(resolved10, max(resolved9, max(resolved8, max(resolved7, max(resolved6, max(resolved5, max(resolved4, max(resolved3, max(resolved2, resolved1)))))))))))))))*1e12'
.meas tran lost_outputs param='(kept1 < vdd/2 ? 1 : 0) + (kept2 < vdd/2 ? 1 : 0) + (kept3 < vdd/2 ? 1 : 0) + (kept4 < vdd/2 ? 1 : 0) + (kept5 < vdd/2 ? 1 : 0) + (kept6 < vdd/2 ? 1 : 0) + (kept7 < vdd/2 ? 1 : 0) + (kept8 < vdd/2 ? 1 : 0) + (kept9 < vdd/2 ? 1 : 0) + (kept10 < vdd/2 ? 1 : 0) + (kept11 < vdd/2 ? 1 : 0) + (kept12 < vdd/2 ? 1 : 0) + (kept13 < vdd/2 ? 1 : 0) + (kept14 < vdd/2 ? 1 : 0) + (kept15 < vdd/2 ? 1 : 0)'

.end
