* Edeon row decoder
.subckt edeon_decoder addr_q0 addr_q1 addr_q2 addr_q3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss

* Predecoders
Xpredecoder_low addr_q0 addr_q1 pa0 pa1 pa2 pa3 vdd vss edeon_predecoder
Xpredecoder_high addr_q2 addr_q3 pb0 pb1 pb2 pb3 vdd vss edeon_predecoder

* Estimated wire load, predecoded lines down 16 rows of 2.9 um
* The drivers, not the 1.55 um cell rows, set the decoder's pitch.
* The deck defines wire_scale, 1 except at the wire-load crossings.
Cpa0 pa0 vss {4.6f*wire_scale}
Cpa1 pa1 vss {4.6f*wire_scale}
Cpa2 pa2 vss {4.6f*wire_scale}
Cpa3 pa3 vss {4.6f*wire_scale}
Cpb0 pb0 vss {4.6f*wire_scale}
Cpb1 pb1 vss {4.6f*wire_scale}
Cpb2 pb2 vss {4.6f*wire_scale}
Cpb3 pb3 vss {4.6f*wire_scale}

* Wordline drivers, word i on pa(i mod 4) and pb(i div 4)
Xdriver0 pa0 pb0 wl_en wl0 vdd vss edeon_wordline_driver
Xdriver1 pa1 pb0 wl_en wl1 vdd vss edeon_wordline_driver
Xdriver2 pa2 pb0 wl_en wl2 vdd vss edeon_wordline_driver
Xdriver3 pa3 pb0 wl_en wl3 vdd vss edeon_wordline_driver
Xdriver4 pa0 pb1 wl_en wl4 vdd vss edeon_wordline_driver
Xdriver5 pa1 pb1 wl_en wl5 vdd vss edeon_wordline_driver
Xdriver6 pa2 pb1 wl_en wl6 vdd vss edeon_wordline_driver
Xdriver7 pa3 pb1 wl_en wl7 vdd vss edeon_wordline_driver
Xdriver8 pa0 pb2 wl_en wl8 vdd vss edeon_wordline_driver
Xdriver9 pa1 pb2 wl_en wl9 vdd vss edeon_wordline_driver
Xdriver10 pa2 pb2 wl_en wl10 vdd vss edeon_wordline_driver
Xdriver11 pa3 pb2 wl_en wl11 vdd vss edeon_wordline_driver
Xdriver12 pa0 pb3 wl_en wl12 vdd vss edeon_wordline_driver
Xdriver13 pa1 pb3 wl_en wl13 vdd vss edeon_wordline_driver
Xdriver14 pa2 pb3 wl_en wl14 vdd vss edeon_wordline_driver
Xdriver15 pa3 pb3 wl_en wl15 vdd vss edeon_wordline_driver

* Replica wordline driver, always selected, at half size for the lighter rwl
Xdriver_replica wl_en rwl vdd vss edeon_replica_driver

* Estimated wire load, a full row of 17 drawn cells of 5.53 um at 0.1 fF/um
Cwl0 wl0 vss {9.4f*wire_scale}
Cwl1 wl1 vss {9.4f*wire_scale}
Cwl2 wl2 vss {9.4f*wire_scale}
Cwl3 wl3 vss {9.4f*wire_scale}
Cwl4 wl4 vss {9.4f*wire_scale}
Cwl5 wl5 vss {9.4f*wire_scale}
Cwl6 wl6 vss {9.4f*wire_scale}
Cwl7 wl7 vss {9.4f*wire_scale}
Cwl8 wl8 vss {9.4f*wire_scale}
Cwl9 wl9 vss {9.4f*wire_scale}
Cwl10 wl10 vss {9.4f*wire_scale}
Cwl11 wl11 vss {9.4f*wire_scale}
Cwl12 wl12 vss {9.4f*wire_scale}
Cwl13 wl13 vss {9.4f*wire_scale}
Cwl14 wl14 vss {9.4f*wire_scale}
Cwl15 wl15 vss {9.4f*wire_scale}
Crwl rwl vss {9.4f*wire_scale}

.ends edeon_decoder
