* Edeon column periphery
.subckt edeon_io bl blb din we_en isolate sae rst_n dout sense_one_b sense_zero_b vdd vss

Xwrite bl blb din we_en vdd vss edeon_write_driver
Xsense bl blb isolate sae sense_one_b sense_zero_b vdd vss edeon_sense_amp
Xoutput sense_one_b sense_zero_b sae rst_n dout vdd vss edeon_dout

.ends edeon_io
