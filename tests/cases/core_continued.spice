* Core with a continuation line, which the energy deck does not read
.subckt edeon_core a vdd vss
xdecoder a wl0
+ vdd vss edeon_decoder
.ends edeon_core
