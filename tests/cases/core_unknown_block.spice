* Core with a block that has no supply of its own in the energy deck
.subckt edeon_core a vdd vss
xdecoder a wl0 vdd vss edeon_decoder
xmystery wl0 vdd vss edeon_mystery
.ends edeon_core
