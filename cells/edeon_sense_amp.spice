* Edeon sense amplifier
.subckt edeon_sense_amp bl blb isolate sae sense_one_b sense_zero_b vdd vss

* isolation from the bitlines
* isolate rises at the replica trip, ahead of sae, so the input gates hold the
* split of that moment and the kick of the latch stays off the bitlines.
Xisolate_one input_one bl isolate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; passes a bitline near vdd; its drain is all the bitline sees after the trip
Xisolate_zero input_zero blb isolate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matched to isolate_one

* tail
Xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sets the speed; sae drives 16 of these, so no wider

* input pair on the bitlines
Xinput_one node_one input_one tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29 ; 1 um2 for the offset, about 9 fF on its isolated input
Xinput_zero node_zero input_zero tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.29 pd=4.58 ps=2.29 ; matched to input_one

* cross-coupled latch
Xlatch_down_one sense_one_b sense_zero_b node_one vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; offset refers to the input almost 1:1; 0.45 um2 holds the sigma under 12 mV
Xlatch_down_zero sense_zero_b sense_one_b node_zero vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xlatch_up_one sense_one_b sense_zero_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; turns on after the decision, little offset
Xlatch_up_zero sense_zero_b sense_one_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* precharge while sae is low
* The inner nodes have no reset devices: the latch nfets charge them from the
* outputs to about vdd - Vt, which saves energy on every read and left the
* offset sigma at 10.7 mV (offset bench, 50 samples at tt_1v80_27c).
Xreset_one sense_one_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, light on sae
Xreset_zero sense_zero_b sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends edeon_sense_amp
