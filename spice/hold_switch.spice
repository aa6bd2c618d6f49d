.subckt hold_switch hold en vctrl vc1 vdd vss
.ends
