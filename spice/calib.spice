.subckt calib ref vco en n0 n1 n2 n3 n4 band0 band1 band2 band3 hold pfd_en div_rst_n nd0 nd1 nd2 nd3 nd4 lock vdd vss

* CLOCK RECEIVERS
* Kit pin order is X A VDD VSS.
xref_rx ref_rx ref vdd vss sg13g2_buf_1
xvco_rx vco_rx vco vdd vss sg13g2_buf_1

* INPUT BRIDGES
ain [%vd(ref_rx vss) %vd(vco_rx vss) %vd(en vss) %vd(n0 vss) %vd(n1 vss) %vd(n2 vss) %vd(n3 vss) %vd(n4 vss)]
+ [ref_d vco_d en_d n0_d n1_d n2_d n3_d n4_d] bridge_in

* LOGIC
* The first pin in each list is the MSB of the wrapper's vector.
acalib [ref_d vco_d en_d n0_d n1_d n2_d n3_d n4_d]
+ [band0_d band1_d band2_d band3_d hold_d pfd_en_d div_rst_n_d nd0_d nd1_d nd2_d nd3_d nd4_d lock_d]
+ calib_logic

* OUTPUT BRIDGES
aout [band0_d band1_d band2_d band3_d hold_d pfd_en_d div_rst_n_d nd0_d nd1_d nd2_d nd3_d nd4_d lock_d]
+ [band0_a band1_a band2_a band3_a hold_a pfd_en_a div_rst_n_a nd0_a nd1_a nd2_a nd3_a nd4_a lock_a] bridge_out

* OUTPUT DRIVERS
xband0_tx band0 band0_a vdd vss sg13g2_buf_1
xband1_tx band1 band1_a vdd vss sg13g2_buf_1
xband2_tx band2 band2_a vdd vss sg13g2_buf_1
xband3_tx band3 band3_a vdd vss sg13g2_buf_1
xhold_tx hold hold_a vdd vss sg13g2_buf_1
xpfd_en_tx pfd_en pfd_en_a vdd vss sg13g2_buf_1
xdiv_rst_n_tx div_rst_n div_rst_n_a vdd vss sg13g2_buf_1
xnd0_tx nd0 nd0_a vdd vss sg13g2_buf_1
xnd1_tx nd1 nd1_a vdd vss sg13g2_buf_1
xnd2_tx nd2 nd2_a vdd vss sg13g2_buf_1
xnd3_tx nd3 nd3_a vdd vss sg13g2_buf_1
xnd4_tx nd4 nd4_a vdd vss sg13g2_buf_1
xlock_tx lock lock_a vdd vss sg13g2_buf_1

* MODELS
* XSPICE bridges default to 1 ns, about a quarter of the fastest VCO period, so every delay is set to 10 ps.
.model calib_logic d_cosim simulation="$ROOT/build/cosim/calib_cosim.so" delay=10p
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p

.ends
