.subckt pump_amp vctrl dump iamp vdd vss
.ends
