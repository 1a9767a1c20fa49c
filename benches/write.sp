* Edeon write driver bench

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Wire load scale, 1 unless the corner sets it
.param wire_scale=1

* column stand-in: 25 fF for 16 access drains and the sense amplifier input, 4.3 fF of wire, and a precharge
.subckt column_standin bl blb pre_b vdd vss
Cbl bl vss 25f
Cblb blb vss 25f
Cwire_bl bl vss {4.3f*wire_scale}
Cwire_blb blb vss {4.3f*wire_scale}
Xprecharge_bl bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xprecharge_blb blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xequalise bl pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends column_standin

* stimulus: precharge, write 0 (bl low), precharge, write 1 (blb low), pulses of 0.5 ns
Vpre_b pre_b_source 0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0 4n 0 4.05n {vdd})
Vdin din_source 0 pwl(0 0 3n 0 3.05n {vdd})
Vwe_en we_en_source 0 pwl(0 0 1.5n 0 1.55n {vdd} 2n {vdd} 2.05n 0 4.5n 0 4.55n {vdd} 5n {vdd} 5.05n 0)
Xbuffer_pre_b pre_b_source vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_2
Xbuffer_din din_source vss vss vdd vdd din sky130_fd_sc_hd__buf_2
Xbuffer_we_en we_en_source vss vss vdd vdd we_en sky130_fd_sc_hd__buf_2

* device under test
Xdriver bl blb din we_en vdd vss edeon_write_driver
Xcolumn bl blb pre_b vdd vss column_standin

.tran 2p 6n

* figures
.meas tran fall_bl trig v(we_en) val={vdd/2} rise=1 targ v(bl) val={0.1*vdd} fall=1
.meas tran fall_blb trig v(we_en) val={vdd/2} rise=2 targ v(blb) val={0.1*vdd} fall=1
.meas tran fall_ps param='max(fall_bl, fall_blb)*1e12'
.meas tran held_low_bl min v(bl) from=4.5n to=5n
.meas tran held_low_blb min v(blb) from=1.5n to=2n
.meas tran droop_mv param='(vdd - min(held_low_bl, held_low_blb))*1e3'

.end
