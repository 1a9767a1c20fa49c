* Offset stand-in turning at +150 mV, beyond the search
.subckt edeon_sense_amp bl blb isolate sae sense_one_b sense_zero_b vdd vss

* decision, 1 once bl - blb passes the offset
Bdecision decision vss v = 0.5 + 0.5 * tanh(1e5 * (v(bl) - v(blb) - (0.15)))

* sae gate, 0 while sae is low
Bgate gate vss v = 0.5 + 0.5 * tanh(20 * (v(sae) / v(vdd) - 0.5))

* outputs held at vdd until sae rises
Bone one_drive vss v = v(vdd) * (1 - v(gate) * v(decision))
Bzero zero_drive vss v = v(vdd) * (1 - v(gate) * (1 - v(decision)))
Rone one_drive sense_one_b 1k
Rzero zero_drive sense_zero_b 1k
Cone sense_one_b vss 5f
Czero sense_zero_b vss 5f

.ends edeon_sense_amp
