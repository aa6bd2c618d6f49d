calib_cosim band search with a fake VCO
.param vdd=1.2 n_value=16 n_high=1.2 vco_base=64e6 ref_stop=1 ref_resume=2 en_fall=1 shift_time=1 shift_code=0

* STIMULI
vref ref_free 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vgate gate 0 pwl(0 1 {ref_stop} 1 {ref_stop + 1n} 0 {ref_resume} 0 {ref_resume + 1n} 1)
bref ref 0 v = v(ref_free) * v(gate)
ven en 0 pwl(0 0 200n 0 201n {vdd} {en_fall} {vdd} {en_fall + 1n} 0)
vn0 n0 0 {n_high*(n_value - 2*floor(n_value/2))}
vn1 n1 0 {n_high*(floor(n_value/2) - 2*floor(n_value/4))}
vn2 n2 0 {n_high*(floor(n_value/4) - 2*floor(n_value/8))}
vn3 n3 0 {n_high*(floor(n_value/8) - 2*floor(n_value/16))}
vn4 n4 0 {n_high*floor(n_value/16)}

* FAKE VCO
* vco_base plus 12 MHz a band. With 64 MHz, band 8 gives exactly 160 MHz (8N = 128 at N = 16).
* shift_code moves the frequency by that many bands from shift_time on, as a
* supply or temperature change after lock would.
bcode code 0 v = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3)) / {vdd} + {shift_code}*u(time - {shift_time})
aosc code vco_d fake_vco
.model fake_vco d_osc cntl_array=[0 15] freq_array=[{vco_base} {vco_base + 180e6}] rise_delay=10p fall_delay=10p

* LOGIC
ain [ref en n0 n1 n2 n3 n4] [ref_d en_d n0_d n1_d n2_d n3_d n4_d] bridge_in
acalib [ref_d vco_d en_d n0_d n1_d n2_d n3_d n4_d]
+ [band0_d band1_d band2_d band3_d hold_d pfd_en_d div_rst_n_d nd0_d nd1_d nd2_d nd3_d nd4_d lock_d]
+ calib_logic
aout [band0_d band1_d band2_d band3_d hold_d pfd_en_d div_rst_n_d nd0_d nd1_d nd2_d nd3_d nd4_d lock_d]
+ [band0 band1 band2 band3 hold pfd_en div_rst_n nd0 nd1 nd2 nd3 nd4 lock] bridge_out

.model calib_logic d_cosim simulation="$ROOT/build/cosim/calib_cosim.so" delay=10p
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 8.5u
wrdata calib_search.txt v(ref) v(hold) v(pfd_en) v(div_rst_n) v(band0) v(band1) v(band2) v(band3) v(nd0) v(nd1) v(nd2) v(nd3) v(nd4) v(lock)
.endc
.end
