Shale-lock supply step while locked at N = 16
* The whole macro with its logic locks from enable as in pll_lock. Once lock
* first rises, the macro's supply steps 50 mV down with 10 ns edges, is held
* there for 1.5 us, steps back up and is held for 1.5 us more. The bias
* mirror, the reference and the logic inputs stay on the nominal supply, as
* they would if another block drove them.
.csparam vddc = {vdd}
.csparam step_after = 1.5u ; lock first rising to the start of the down edge, a settled stretch before the step
.csparam step_depth = 0.05 ; the step that the plan's 25 MHz/V is set for, 50 mV with 10 ns edges
.csparam step_edge = 10n
.csparam step_hold = 1.5u ; at the low supply, and again at the nominal one after the up edge
.csparam lock_deadline = 15.41u ; pll_lock's own deadline, 15 us after en and 0.21 us more
.include $ROOT/spice/calib.spice
.include $ROOT/spice/shale_lock.spice

* SUPPLY
* vstep adds nothing until the run sets its pulse once lock has risen.
vsup vdd vstepped {vdd}
vstep vstepped 0 pulse(0 0 1 1n 1n 1 2)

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

* Operating point as in pll_lock (doc/failures/extracted_operating_point.md)
.option klu pivrel=0.1 rshunt=1e12

.control
set num_threads=1

* TOLERANCES AS IN PLL_LOCK (doc/failures/pll_lock_cpu_time.md)
set xtrtol=7
option reltol=1e-3 vntol=1e-4 abstol=1e-10
save v(en) v(lock) v(xdut.refsq) v(xdut.fb) v(clk_out) v(xdut.vctrl) i(vsup) v(vdd) v(band0) v(band1) v(band2) v(band3)

* LOCK, OR THE DEADLINE
* The run stops at whichever comes first. A loop that has not locked by the
* deadline gets no step, and the post script finds no lock. The run's end of
* 21 us leaves room for a lock at the deadline and the step's 4.52 us after it.
let half = vddc/2
stop when v(lock) > $&half
stop when time > $&lock_deadline
tran 1n 21u 0 100p
let tlock = time[length(time)-1]
if tlock < lock_deadline
  * STEP: down edge, held low, up edge, held at the nominal supply
  let tdown = tlock + step_after
  let vlow = -step_depth
  let tend = tdown + 2*step_edge + 2*step_hold
  alter @vstep[pulse] = [ 0 $&vlow $&tdown $&step_edge $&step_edge $&step_hold 1 ]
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
let supply = v(vdd)
let band = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3))/vddc
set wr_singlescale
set wr_vecnames
wrdata supply_step_slow.txt en lock band supply
wrdata supply_step_window.txt ref fb clk vctrl idd
.endc
.end
