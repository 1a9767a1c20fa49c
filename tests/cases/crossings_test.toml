# Two crossing corners for the tests of scripts/crossings.py
include = "signoff/edeon.toml"

[[corner]]
name = "ss_1v62_125c"
process = "ss"
vdd = 1.62
temp = 125

[[corner]]
name = "ff_1v98_m40c"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"
params = {wire_scale = 1.23}
