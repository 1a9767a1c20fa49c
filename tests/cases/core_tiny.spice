* Small core for the energy deck tests
.subckt edeon_core a b vdd vss
xdecoder a wl0 vdd vss edeon_decoder
xcolumn0 b wl0 pre_b vdd vss edeon_column
xunit b wl0 vdd vss edeon_unit
xio0 b bb din0 we_en isolate sae rst_n dout0 one_b0 zero_b0 vdd vss edeon_io
xtimer sae pre_b vdd vss edeon_timer
cpre_b pre_b vss 2f
.ends edeon_core
