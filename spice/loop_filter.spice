.subckt loop_filter vctrl vc1 vss
.ends
