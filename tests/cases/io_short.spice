* Column periphery with a port too few, for the energy deck tests
.subckt edeon_io bl blb din we_en sae rst_n dout vdd vss
Xwrite bl blb din we_en vdd vss edeon_write_driver
Xsense bl blb sae sense_one_b sense_zero_b vdd vss edeon_sense_amp
.ends edeon_io
