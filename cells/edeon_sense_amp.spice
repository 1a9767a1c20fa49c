* Edeon sense amplifier
.subckt edeon_sense_amp bl blb sae sense_one_b sense_zero_b vdd vss

* tail
Xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; sets the speed; sae drives 16 of these, so no wider

* input pair on the bitlines
Xinput_one node_one bl tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29 ; 1 um2 for the offset, about 9 fF on bl
Xinput_zero node_zero blb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29 ; matched to input_one

* cross-coupled latch
Xlatch_down_one sense_one_b sense_zero_b node_one vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; offset refers to the input almost 1:1, so 0.9 um2
Xlatch_down_zero sense_zero_b sense_one_b node_zero vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlatch_up_one sense_one_b sense_zero_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; turns on after the decision, little offset
Xlatch_up_zero sense_zero_b sense_one_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* precharge while sae is low
Xreset_one sense_one_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, light on sae
Xreset_zero sense_zero_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xreset_node_one node_one sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xreset_node_zero node_zero sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends edeon_sense_amp
