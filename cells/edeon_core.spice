* Edeon core array and periphery
.subckt edeon_core addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 we_q wmask_q0 wmask_q1 acc_q rst_n dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 done vdd vss

* Row decoder
xdecoder addr_q0 addr_q1 addr_q2 addr_q3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss edeon_decoder

* Data columns 0 to 14
xcolumn0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss edeon_column
xcolumn1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss edeon_column
xcolumn2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss edeon_column
xcolumn3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss edeon_column
xcolumn4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss edeon_column
xcolumn5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss edeon_column
xcolumn6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss edeon_column
xcolumn7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss edeon_column
xcolumn8 bl8 blb8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss edeon_column
xcolumn9 bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss edeon_column
xcolumn10 bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss edeon_column
xcolumn11 bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss edeon_column
xcolumn12 bl12 blb12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss edeon_column
xcolumn13 bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss edeon_column
xcolumn14 bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss edeon_column

* Column 15 and the replica column
xunit bl15 blb15 rbl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl pre_b vdd vss edeon_unit

* Column periphery
* Bits 0 to 7 are written on we_en0, bits 8 to 15 on we_en1.

* Reset driver of the 16 output latches
* The drawn slices put 3.3 fF of rst_n wire each beside the latch gates, and
* through the pin's own driver a 0.6 ns reset pulse reached them at 0.17 V and
* left dout set at ss_1v62_m40c.
xio_reset rst_n vss vss vdd vdd rst_n_io sky130_fd_sc_hd__buf_4

xio0 bl0 blb0 din_q0 we_en0 isolate sae rst_n_io dout0 sense_one_b0 sense_zero_b0 vdd vss edeon_io
xio1 bl1 blb1 din_q1 we_en0 isolate sae rst_n_io dout1 sense_one_b1 sense_zero_b1 vdd vss edeon_io
xio2 bl2 blb2 din_q2 we_en0 isolate sae rst_n_io dout2 sense_one_b2 sense_zero_b2 vdd vss edeon_io
xio3 bl3 blb3 din_q3 we_en0 isolate sae rst_n_io dout3 sense_one_b3 sense_zero_b3 vdd vss edeon_io
xio4 bl4 blb4 din_q4 we_en0 isolate sae rst_n_io dout4 sense_one_b4 sense_zero_b4 vdd vss edeon_io
xio5 bl5 blb5 din_q5 we_en0 isolate sae rst_n_io dout5 sense_one_b5 sense_zero_b5 vdd vss edeon_io
xio6 bl6 blb6 din_q6 we_en0 isolate sae rst_n_io dout6 sense_one_b6 sense_zero_b6 vdd vss edeon_io
xio7 bl7 blb7 din_q7 we_en0 isolate sae rst_n_io dout7 sense_one_b7 sense_zero_b7 vdd vss edeon_io
xio8 bl8 blb8 din_q8 we_en1 isolate sae rst_n_io dout8 sense_one_b8 sense_zero_b8 vdd vss edeon_io
xio9 bl9 blb9 din_q9 we_en1 isolate sae rst_n_io dout9 sense_one_b9 sense_zero_b9 vdd vss edeon_io
xio10 bl10 blb10 din_q10 we_en1 isolate sae rst_n_io dout10 sense_one_b10 sense_zero_b10 vdd vss edeon_io
xio11 bl11 blb11 din_q11 we_en1 isolate sae rst_n_io dout11 sense_one_b11 sense_zero_b11 vdd vss edeon_io
xio12 bl12 blb12 din_q12 we_en1 isolate sae rst_n_io dout12 sense_one_b12 sense_zero_b12 vdd vss edeon_io
xio13 bl13 blb13 din_q13 we_en1 isolate sae rst_n_io dout13 sense_one_b13 sense_zero_b13 vdd vss edeon_io
xio14 bl14 blb14 din_q14 we_en1 isolate sae rst_n_io dout14 sense_one_b14 sense_zero_b14 vdd vss edeon_io
xio15 bl15 blb15 din_q15 we_en1 isolate sae rst_n_io dout15 sense_one_b15 sense_zero_b15 vdd vss edeon_io

* Timer
* Bit 0 is the far end of sae, so its amplifier tells when all have resolved.
xtimer acc_q we_q wmask_q0 wmask_q1 rst_n rbl rwl sense_one_b0 sense_zero_b0 wl_en sae isolate we_en0 we_en1 pre_b done vdd vss edeon_timer

* Estimated wire loads
* Assume 5.53 um a column, as drawn, and 2.9 um a decoder row at 0.1 fF/um.
* The deck defines wire_scale, 1 except at the wire-load crossings.
* sae, isolate, we_en0 and we_en1 run through the drawn edeon_io slices, whose
* extracted netlist carries their wire, so they have no estimate here.
cpre_b pre_b vss {9.4f*wire_scale} $ across 17 columns
cwl_en wl_en vss {5f*wire_scale} $ down 16 rows of the decoder
cdone done vss {3f*wire_scale} $ to the access register
.ends edeon_core
