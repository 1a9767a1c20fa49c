* Edeon sense amplifier
.subckt edeon_sense_amp bl blb isolate sae sense_one_b sense_zero_b vdd vss

* isolation from the bitlines
* isolate rises at the replica trip, ahead of sae, so the input gates hold the
* split of that moment and the kick of the latch stays off the bitlines.
* Gate on isolate, source on the bitline: swapped, isolate itself fed the inputs.
Xisolate_one input_one isolate bl vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; passes a bitline near vdd; resolves 100 mV in 455 ps at ss_1v62_m40c, where 0.5 um took 500 ps
Xisolate_zero input_zero isolate blb vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; matched to isolate_one

* tail
Xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; sets the speed; sae drives 16 of these

* input pair on the bitlines
Xinput_one node_one input_one tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.7 ad=0.29 as=0.145 pd=2.58 ps=1.29 ; 0.7 um2 holds the offset sigma under 12 mV; long rather than wide for less drain
Xinput_zero node_zero input_zero tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.7 ad=0.29 as=0.145 pd=2.58 ps=1.29 ; matched to input_one

* cross-coupled latch
Xlatch_down_one sense_one_b sense_zero_b node_one vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; offset refers to the input almost 1:1; smallest that holds the sigma
Xlatch_down_zero sense_zero_b sense_one_b node_zero vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xlatch_up_one sense_one_b sense_zero_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; turns on after the decision, little offset
Xlatch_up_zero sense_zero_b sense_one_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharge while sae is low
* The inner nodes have no reset devices: the latch nfets charge them from the
* outputs to about vdd - Vt, which saves energy on every read.
Xreset_one sense_one_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, light on sae
Xreset_zero sense_zero_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends edeon_sense_amp
