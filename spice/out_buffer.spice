.subckt out_buffer vco_out clk_out div_clk logic_clk vdd vss
.ends
