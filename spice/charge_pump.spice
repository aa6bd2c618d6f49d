.subckt charge_pump up upb dn dnb n0 n1 n2 n3 n4 icp_up icp_dn vctrl dump vdd vss
.ends
