Shale-lock lock from enable at N = 16
.csparam vddc = {vdd}
.include $ROOT/spice/calib.spice
.include $ROOT/spice/shale_lock.spice

* SUPPLY
vsup vdd 0 {vdd}

* REFERENCE, 10 MHz through 50 ohm with 1 ns edges
vref refsrc 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
rref refsrc ref 50

* ENABLE AND N = 16
ven en 0 pwl(0 0 0.2u 0 0.201u {vdd})
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 0
vn3 n3 0 0
vn4 n4 0 {vdd}

* BIAS, 10 uA with 5 Mohm of output resistance from its own supply
vbsup bsup 0 {vdd}
ibias bsup ibias 10u
ribias bsup ibias 5meg

* MACRO AND LOADS
xdut ref en n0 n1 n2 n3 n4 ibias clk_out lock band0 band1 band2 band3 vdd 0 shale_lock
cload clk_out 0 200f
clock lock 0 20f
cband0 band0 0 20f
cband1 band1 0 20f
cband2 band2 0 20f
cband3 band3 0 20f

.control
set num_threads=1
* Whole-loop runs take a looser tolerance than the block benches, because
* the kit's transistor models make each Newton step slow. ngspice cuts trtol
* to 1 here, because the circuit holds XSPICE devices. Restoring 7 with
* xtrtol ran 1.7 times faster but stopped with a step too small at 6.39 us,
* after the band search (doc/failures/pll_lock_cpu_time.md), so trtol stays at 1.
option reltol=1e-3 vntol=1e-4 abstol=1e-10
save v(en) v(lock) v(xdut.refsq) v(xdut.fb) v(clk_out) v(xdut.vctrl) i(vsup) v(band0) v(band1) v(band2) v(band3)
tran 1n 15.8u
* The run's CPU time and step counts, which doc/long_runs.md records
rusage all
let ref = v(xdut.refsq)
let fb = v(xdut.fb)
let clk = v(clk_out)
let vctrl = v(xdut.vctrl)
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata pll_lock_slow.txt en lock
wrdata pll_lock_window.txt ref fb clk vctrl idd
.endc
.end
