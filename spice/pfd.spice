.subckt pfd ref fb en up upb dn dnb vdd vss
.ends
