.subckt out_buffer vco_out clk_out div_clk logic_clk vdd vss

* LEVEL RESTORER
* Smallest stage, so the ring tap sees about 1.5 fF and its slow edges cost
* little crowbar current.
xrn n1 vco_out vss vss sg13_lv_nmos w=0.5u l=0.13u
xrp n1 vco_out vdd vdd sg13_lv_pmos w=1u l=0.13u ; 2:1 puts the threshold near mid-rail

* TAPER
xt2n n2 n1 vss vss sg13_lv_nmos w=1.5u l=0.13u ; taper 3
xt2p n2 n1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xt3n n3 n2 vss vss sg13_lv_nmos w=4.5u l=0.13u ; taper 3
xt3p n3 n2 vdd vdd sg13_lv_pmos w=9u l=0.13u

* OUTPUT AND TAPS
* All three outputs hang on n3, so div_clk and logic_clk are in phase with
* clk_out and see the same number of stages.
xon clk_out n3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 200 fF edges under 0.5 ns at the slow corner
xop clk_out n3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xdn div_clk n3 vss vss sg13_lv_nmos w=1.5u l=0.13u ; six flop clock pins and the clock wire, about 30 fF
xdp div_clk n3 vdd vdd sg13_lv_pmos w=3u l=0.13u
xln logic_clk n3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; one kit buffer input
xlp logic_clk n3 vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
