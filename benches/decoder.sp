* Edeon decoder bench

.include $ROOT/cells/edeon_decoder.spice

* Wire load scale, 1 unless the corner sets it
.param wire_scale=1

* Supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Row gate load: 17 cells of two access devices, W = 0.6 um (widest expected)
* One device per cell sees an inverted channel (storage node low), the other only overlap.
.subckt row_gates wl vdd vss
Xon1 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon2 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon3 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon4 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon5 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon6 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon7 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon8 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon9 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon10 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon11 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon12 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon13 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon14 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon15 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon16 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon17 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff1 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff2 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff3 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff4 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff5 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff6 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff7 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff8 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff9 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff10 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff11 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff12 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff13 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff14 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff15 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff16 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff17 vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends row_gates

* Replica gate load: k = 4 replica cells on rwl
.subckt replica_gates rwl vdd vss
Xon1 vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon2 vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon3 vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xon4 vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff1 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff2 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff3 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xoff4 vdd rwl vdd vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends replica_gates

* Stimulus: address 5, a wordline pulse, address 10 (every bit toggles), a second pulse
Vaddr0 addr0_source 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
Vaddr1 addr1_source 0 pwl(0 0 5n 0 5.05n {vdd})
Vaddr2 addr2_source 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
Vaddr3 addr3_source 0 pwl(0 0 5n 0 5.05n {vdd})
Vwl_en wl_en_source 0 pwl(0 0 2n 0 2.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 7.5n {vdd} 7.55n 0)

* Input buffers; wl_en gets a stronger one, as the timer drives 17 NAND3 inputs
Xbuffer_addr0 addr0_source vss vss vdd vdd addr_q0 sky130_fd_sc_hd__buf_2
Xbuffer_addr1 addr1_source vss vss vdd vdd addr_q1 sky130_fd_sc_hd__buf_2
Xbuffer_addr2 addr2_source vss vss vdd vdd addr_q2 sky130_fd_sc_hd__buf_2
Xbuffer_addr3 addr3_source vss vss vdd vdd addr_q3 sky130_fd_sc_hd__buf_2
Xbuffer_wl_en wl_en_source vss vss vdd vdd wl_en sky130_fd_sc_hd__buf_4

* Estimated wire load, wl_en down 16 rows of the decoder
Cwl_en wl_en vss {5f*wire_scale}

* Device under test
Xdecoder addr_q0 addr_q1 addr_q2 addr_q3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss edeon_decoder

* Cell gate loads
Xrow0 wl0 vdd vss row_gates
Xrow1 wl1 vdd vss row_gates
Xrow2 wl2 vdd vss row_gates
Xrow3 wl3 vdd vss row_gates
Xrow4 wl4 vdd vss row_gates
Xrow5 wl5 vdd vss row_gates
Xrow6 wl6 vdd vss row_gates
Xrow7 wl7 vdd vss row_gates
Xrow8 wl8 vdd vss row_gates
Xrow9 wl9 vdd vss row_gates
Xrow10 wl10 vdd vss row_gates
Xrow11 wl11 vdd vss row_gates
Xrow12 wl12 vdd vss row_gates
Xrow13 wl13 vdd vss row_gates
Xrow14 wl14 vdd vss row_gates
Xrow15 wl15 vdd vss row_gates
Xreplica rwl vdd vss replica_gates

.tran 2p 9n

* Wordline edges
.meas tran rise_first trig v(wl5) val={0.1*vdd} rise=1 targ v(wl5) val={0.9*vdd} rise=1
.meas tran rise_second trig v(wl10) val={0.1*vdd} rise=1 targ v(wl10) val={0.9*vdd} rise=1
.meas tran wl_rise_ps param='max(rise_first, rise_second)*1e12'
.meas tran fall_first trig v(wl5) val={0.9*vdd} fall=1 targ v(wl5) val={0.1*vdd} fall=1
.meas tran fall_second trig v(wl10) val={0.9*vdd} fall=1 targ v(wl10) val={0.1*vdd} fall=1
.meas tran wl_fall_ps param='max(fall_first, fall_second)*1e12'

* Enable to wordline delay
.meas tran delay_first trig v(wl_en) val={0.5*vdd} rise=1 targ v(wl5) val={0.5*vdd} rise=1
.meas tran delay_second trig v(wl_en) val={0.5*vdd} rise=2 targ v(wl10) val={0.5*vdd} rise=1
.meas tran wl_en_to_wl_ps param='max(delay_first, delay_second)*1e12'
.meas tran rwl_first trig v(rwl) val={0.5*vdd} rise=1 targ v(wl5) val={0.5*vdd} rise=1
.meas tran rwl_second trig v(rwl) val={0.5*vdd} rise=2 targ v(wl10) val={0.5*vdd} rise=1
.meas tran rwl_lead_ps param='max(rwl_first, rwl_second)*1e12'

* Predecode settling when every address bit toggles, for the wl_en chain
.meas tran low_rise trig v(addr_q1) val={0.5*vdd} rise=1 targ v(xdecoder.pa2) val={0.5*vdd} rise=1
.meas tran low_fall trig v(addr_q1) val={0.5*vdd} rise=1 targ v(xdecoder.pa1) val={0.5*vdd} fall=1
.meas tran high_rise trig v(addr_q3) val={0.5*vdd} rise=1 targ v(xdecoder.pb2) val={0.5*vdd} rise=1
.meas tran high_fall trig v(addr_q3) val={0.5*vdd} rise=1 targ v(xdecoder.pb1) val={0.5*vdd} fall=1
.meas tran predecode_ps param='max(max(low_rise, low_fall), max(high_rise, high_fall))*1e12'

* Unselected wordlines: wl5 and wl10 only outside their own pulse
.meas tran high0 max v(wl0) from=0.5n to=9n
.meas tran high1 max v(wl1) from=0.5n to=9n
.meas tran high2 max v(wl2) from=0.5n to=9n
.meas tran high3 max v(wl3) from=0.5n to=9n
.meas tran high4 max v(wl4) from=0.5n to=9n
.meas tran high5 max v(wl5) from=5n to=9n
.meas tran high6 max v(wl6) from=0.5n to=9n
.meas tran high7 max v(wl7) from=0.5n to=9n
.meas tran high8 max v(wl8) from=0.5n to=9n
.meas tran high9 max v(wl9) from=0.5n to=9n
.meas tran high10 max v(wl10) from=0.5n to=5n
.meas tran high11 max v(wl11) from=0.5n to=9n
.meas tran high12 max v(wl12) from=0.5n to=9n
.meas tran high13 max v(wl13) from=0.5n to=9n
.meas tran high14 max v(wl14) from=0.5n to=9n
.meas tran high15 max v(wl15) from=0.5n to=9n
.meas tran unselected_mv param='max(max(max(max(high0, high1), max(high2, high3)), max(max(high4, high5), max(high6, high7))), max(max(max(high8, high9), max(high10, high11)), max(max(high12, high13), max(high14, high15))))*1e3'
.meas tran unselected_limit_mv param='0.1*vdd*1e3'

.end
