* Edeon bitcell column
.subckt edeon_column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b vdd vss

* bitcells
Xdata0 bl blb wl0 vdd vss edeon_bitcell
Xdata1 bl blb wl1 vdd vss edeon_bitcell
Xdata2 bl blb wl2 vdd vss edeon_bitcell
Xdata3 bl blb wl3 vdd vss edeon_bitcell
Xdata4 bl blb wl4 vdd vss edeon_bitcell
Xdata5 bl blb wl5 vdd vss edeon_bitcell
Xdata6 bl blb wl6 vdd vss edeon_bitcell
Xdata7 bl blb wl7 vdd vss edeon_bitcell
Xdata8 bl blb wl8 vdd vss edeon_bitcell
Xdata9 bl blb wl9 vdd vss edeon_bitcell
Xdata10 bl blb wl10 vdd vss edeon_bitcell
Xdata11 bl blb wl11 vdd vss edeon_bitcell
Xdata12 bl blb wl12 vdd vss edeon_bitcell
Xdata13 bl blb wl13 vdd vss edeon_bitcell
Xdata14 bl blb wl14 vdd vss edeon_bitcell
Xdata15 bl blb wl15 vdd vss edeon_bitcell

* precharge
Xprecharge bl blb pre_b vdd vss edeon_precharge

* estimated wire load, the 4.3 fF extracted on each bitline of the drawn unit
* The deck defines wire_scale, 1 except at the wire-load crossings.
Cwire_bl bl vss {4.3f*wire_scale}
Cwire_blb blb vss {4.3f*wire_scale}

.ends edeon_column
