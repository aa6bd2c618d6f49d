Shale-lock lock from enable at N = 16
.csparam vddc = {vdd}
.csparam lock_tail = 3.2u ; run end after lock first rises, 3 us to the window's end and 0.2 us more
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

* BIAS, 10 uA from a PMOS mirror on its own supply
* The mirror gives the source a real output resistance, output capacitance and
* compliance, so it cannot lift the pin above its supply.
vbsup bsup 0 {vdd}
iref pref 0 10u
xrefdiode pref pref bsup bsup sg13_lv_pmos w=20u l=2u ; 0.5 uA/um stays saturated with 0.45 V across it at 1.08 V
xrefsource ibias pref bsup bsup sg13_lv_pmos w=20u l=2u ; copy of the diode, long for output resistance

* MACRO AND LOADS
xdut ref en n0 n1 n2 n3 n4 ibias clk_out lock band0 band1 band2 band3 vdd 0 shale_lock
cload clk_out 0 200f
clock lock 0 20f
cband0 band0 0 20f
cband1 band1 0 20f
cband2 band2 0 20f
cband3 band3 0 20f

* The extracted core's operating point fails with KLU's default pivot
* threshold, and at the slow corner also without KLU. A pivot threshold of
* 0.1 and 1e12 ohm from every node to ground find it; the shunt draws 0.6 pA
* at mid-rail, a millionth of the pump current
* (doc/failures/extracted_operating_point.md).
.option klu pivrel=0.1 rshunt=1e12

.control
set num_threads=1

* TOLERANCES
* Whole-loop runs take reltol 1e-3, because the kit's transistor models make
* each Newton step slow. ngspice cuts trtol to 1 in a circuit with XSPICE
* devices, and xtrtol restores 7. The 100 ps cap on the step keeps the closed
* loop from stopping with a step too small, as it did without a cap or with
* 200 ps (doc/failures/pll_lock_cpu_time.md).
set xtrtol=7
option reltol=1e-3 vntol=1e-4 abstol=1e-10
save v(en) v(lock) v(xdut.refsq) v(xdut.fb) v(clk_out) v(xdut.vctrl) i(vsup) v(band0) v(band1) v(band2) v(band3)

* RUN TO 0.2 US AFTER THE FIGURE WINDOW
* The window ends 3 us after lock first rises or 15 us after en, whichever
* comes first. en crosses half supply at 0.2005 us.
let half = vddc/2
stop when v(lock) > $&half
tran 1n 15.41u 0 100p
let tstop = time[length(time)-1]
if tstop < 15.4u
  let tend = tstop + lock_tail
  delete all
  stop when time > $&tend
  resume
end

* The run's CPU time and step counts, which doc/long_runs.md records
rusage all
let ref = v(xdut.refsq)
let fb = v(xdut.fb)
let clk = v(clk_out)
let vctrl = v(xdut.vctrl)
let idd = -i(vsup)
let band = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3))/vddc
set wr_singlescale
set wr_vecnames
wrdata pll_lock_slow.txt en lock band
wrdata pll_lock_window.txt ref fb clk vctrl idd
.endc
.end
