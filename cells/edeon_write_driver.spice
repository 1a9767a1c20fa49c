* Edeon write driver
.subckt edeon_write_driver bl blb din we_en vdd vss

* invert enable and data
Xenable_up enable_b we_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; drives the hold gate only
Xenable_down enable_b we_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdata_up din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xdata_down din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull the selected bitline low
Xpull_enable pull we_en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; we_en straight on the gate; 1.5 times the data device, for 150 ps at ss_1v62_125c
Xpull_bl bl din_b pull vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 ; bl below 10% of vdd in 150 ps at ss
Xpull_blb blb din pull vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 ; matched to pull_bl

* hold the high bitline, gated so a read sees no load
Xhold_enable hold enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; feeds one side at a time
Xhold_bl bl blb hold vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.29 ; holds bl against the open cell
Xhold_blb blb bl hold vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.29

.ends edeon_write_driver
