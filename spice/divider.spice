* Feedback divider, counts 1..N and wraps on an exact match with n
.subckt divider clk rst_n n0 n1 n2 n3 n4 fb vdd vss

* STATE
xq0 q0 clk d0 rst_n vdd vss sg13g2_dfrbpq_1 ; reset gives count 0, first wrap after N+1 edges
xq1 q1 clk d1 rst_n vdd vss sg13g2_dfrbpq_1
xq2 q2 clk d2 rst_n vdd vss sg13g2_dfrbpq_1
xq3 q3 clk d3 rst_n vdd vss sg13g2_dfrbpq_1
xq4 q4 clk d4 rst_n vdd vss sg13g2_dfrbpq_1

* MATCH WITH N
xx0 e0 q0 n0 vdd vss sg13g2_xnor2_1
xx1 e1 q1 n1 vdd vss sg13g2_xnor2_1
xx2 e2 q2 n2 vdd vss sg13g2_xnor2_1
xx3 e3 q3 n3 vdd vss sg13g2_xnor2_1
xx4 e4 q4 n4 vdd vss sg13g2_xnor2_1
xmlo mlo e0 e1 e2 vdd vss sg13g2_and3_1
xmhi mhi e3 e4 vdd vss sg13g2_and2_1
xmb matchb mlo mhi vdd vss sg13g2_nand2_1
xm match matchb vdd vss sg13g2_inv_2 ; drives four NORs and the output flop

* INCREMENT, LOAD 1 ON MATCH
xc2 c2 q0 q1 vdd vss sg13g2_and2_1
xc3 c3 q0 q1 q2 vdd vss sg13g2_and3_1
xc4 c4 q0 q1 q2 q3 vdd vss sg13g2_and4_1
xt1 t1 q1 q0 vdd vss sg13g2_xnor2_1
xt2 t2 q2 c2 vdd vss sg13g2_xnor2_1
xt3 t3 q3 c3 vdd vss sg13g2_xnor2_1
xt4 t4 q4 c4 vdd vss sg13g2_xnor2_1
xd0 d0 matchb q0 vdd vss sg13g2_nand2_1
xd1 d1 match t1 vdd vss sg13g2_nor2_1
xd2 d2 match t2 vdd vss sg13g2_nor2_1
xd3 d3 match t3 vdd vss sg13g2_nor2_1
xd4 d4 match t4 vdd vss sg13g2_nor2_1

* RETIMED OUTPUT
xfb fbq clk match rst_n vdd vss sg13g2_dfrbpq_1 ; one VCO period high, edge set by clk alone
xob fb fbq vdd vss sg13g2_buf_2 ; PFD clock pin and wire

* WIRE LOAD ESTIMATES
cwire_clk clk vss 8f ; clock spine to six flops
cwire_match match vss 3f
cwire_fb fb vss 5f ; route to the PFD
.ends
