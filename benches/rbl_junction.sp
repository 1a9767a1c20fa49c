Replica bitline below ground, current drawn from rbl
.include $ROOT/cells/edeon_unit.spice

* Wire load scale, 1 unless the corner sets it
.param wire_scale=1

Vdd vdd 0 {vdd}
Vss vss 0 0

* Idle unit: wordlines and rwl low, precharge off
* rbl is held by the sweep source, which stands for the dip at the fall of rwl.
Vpre pre_b 0 {vdd}
Vrbl rbl 0 0
Xunit bl blb rbl vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_b vdd vss edeon_unit
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

* Sweep rbl from -0.2 V to ground
.dc Vrbl -0.2 0 0.01

* Figures, in nA: current drawn out of the unit through rbl
.meas dc current_ground find i(Vrbl) at=0
.meas dc current_dip find i(Vrbl) at=-0.12
.meas dc current_deep find i(Vrbl) at=-0.2
.meas dc dip_na param='(current_dip - current_ground)*1e9'
.meas dc deep_na param='(current_deep - current_ground)*1e9'
.end
