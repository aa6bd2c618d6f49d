.subckt divider clk rst_n n0 n1 n2 n3 n4 fb vdd vss
.ends
