.subckt vco_core vctrl band0 band1 band2 band3 en vco_floor vco_unit vco_out vdd vss
.ends
