# Offset search tests
# The real offset bench on a stand-in sense amplifier of known offset.
# Choose the stand-in with -D standin=plus, minus or undecided, and the deck with -D deck=PATH.
name = "offset_test"
include = "signoff/edeon.limits.toml"

[vars]
standin = "plus"
deck = "benches/offset.sp"

# Leaf blocks of signoff/edeon.toml but the sense amplifier
[library]
cells = [
    "edeon_bitcell",
    "edeon_replica_cell",
    "edeon_precharge",
    "edeon_predecoder",
    "edeon_wordline_driver",
    "edeon_timer",
    "edeon_write_driver",
    "edeon_dout",
    "edeon_front",
]
schematic = "cells/{cell}.spice"

# Stand-in sense amplifier
[[cell]]
name = "edeon_sense_amp"
schematic = "tests/cases/offset_standin_$standin.spice"

[spice]
init = ["set num_threads=1"]
include = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]

[[bench]]
name = "offset"
deck = "$deck"

# Search range as a row, so a run without the figure exits non-zero
[[spec]]
name = "offset_found"
figure = "offset.offset_mv"
min = -100
max = 100
unit = "mV"
corners = ["tt_1v80_27c"]
reason = "the stand-ins have no corner"
about = "offset found by the search on a stand-in"
