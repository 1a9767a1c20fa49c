* Offset stand-in that never decides
.subckt edeon_sense_amp bl blb isolate sae sense_one_b sense_zero_b vdd vss

* sae gate, 0 while sae is low
Bgate gate vss v = 0.5 + 0.5 * tanh(20 * (v(sae) / v(vdd) - 0.5))

* outputs stalled together at 0.6 vdd once sae rises
* Both stay above vdd/2 whatever the split, like a latch stuck at its balance point.
Bone one_drive vss v = v(vdd) * (1 - 0.4 * v(gate))
Bzero zero_drive vss v = v(vdd) * (1 - 0.4 * v(gate))
Rone one_drive sense_one_b 1k
Rzero zero_drive sense_zero_b 1k
Cone sense_one_b vss 5f
Czero sense_zero_b vss 5f

.ends edeon_sense_amp
