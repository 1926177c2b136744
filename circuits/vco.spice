* LC VCO, instances only
.subckt vco tap_p tap_n vctrl band0 band1 band2 band3 ibias en vdd vss q=11
xcoil end_p tap_p ctap tap_n end_n vss coil q={q}
xcore end_p end_n tap_p tap_n ctap ibias en vdd vss vco_core
xbank tap_p tap_n ctap band0 band1 band2 band3 vss vco_bank
xvaractor tap_p tap_n ctap vctrl vss vco_varactor
.ends vco
