calib subcircuit with kit buffers
.param vdd=1.2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include calib.spice

* STIMULI
* n = 19 sets nd0, nd1 and nd4, so a swapped pin shows. The VCO pin is held low to keep the run short.
vsupply vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
ven en 0 pwl(0 0 200n 0 201n {vdd})
vn0 n0 0 {vdd}
vn1 n1 0 {vdd}
vn2 n2 0 0
vn3 n3 0 0
vn4 n4 0 {vdd}
vvco vco 0 0

xdut ref vco en n0 n1 n2 n3 n4 band0 band1 band2 band3 hold pfd_en div_rst_n nd0 nd1 nd2 nd3 nd4 lock vdd 0 calib

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1.45u
wrdata calib_subckt.txt v(ref) v(hold) v(pfd_en) v(div_rst_n) v(band0) v(band1) v(band2) v(band3) v(nd0) v(nd1) v(nd2) v(nd3) v(nd4) v(lock)
.endc
.end
