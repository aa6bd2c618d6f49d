VCO band table, 16 codes at vctrl 0.35 and 0.85 V

* SUPPLY AND AMMETERS
vsupply vdd 0 {vdd}
vground vss 0 0
vmeasbias vdd vdd_bias 0
vmeascore vdd vdd_core 0
vmeasbuf vdd vdd_buf 0

* BIAS CURRENT, KIT PMOS SOURCE
iref pref 0 10u
xrefdiode pref pref vdd vdd sg13_lv_pmos w=20u l=2u ; 0.5 uA/um stays saturated with 0.45 V across it at 1.08 V
xrefsource ibias pref vdd vdd sg13_lv_pmos w=20u l=2u ; copy of the diode, long for output resistance

* ENABLE AND CONTROL
ven en 0 pwl(0 0 2n 0 3n {vdd})
vctrl vctrl 0 pwl(0 0.35 1 0.35)

* BAND CODE THROUGH KIT BUFFERS
vband0 code0 0 pwl(0 0 1 0)
vband1 code1 0 pwl(0 0 1 0)
vband2 code2 0 pwl(0 0 1 0)
vband3 code3 0 pwl(0 0 1 0)
xbuf0 band0 code0 vdd vss sg13g2_buf_1
xbuf1 band1 code1 vdd vss sg13g2_buf_1
xbuf2 band2 code2 vdd vss sg13g2_buf_1
xbuf3 band3 code3 vdd vss sg13g2_buf_1

* DEVICE UNDER TEST
xbias ibias en vco_floor vco_unit icp_up icp_dn iamp vdd_bias vss bias
xvco vctrl band0 band1 band2 band3 en vco_floor vco_unit vco_out vdd_core vss vco_core
xout vco_out clk_out div_clk logic_clk vdd_buf vss out_buffer

* LOADS
cload clk_out vss 200f ; specified output load
xlogic logic_buf logic_clk vdd vss sg13g2_buf_1

* DIVIDER CLOCK LOAD
* The divider is held in reset, so only its clock net loads the div_clk tap.
* Its six flops and clock wire are repeated from spice/divider.spice, each D
* at the level that the reset count and N = 16 give it. The divider's other
* 158 devices see no clock and are left out.
xq0 divq0 div_clk vdd vss vdd vss sg13g2_dfrbpq_1
xq1 divq1 div_clk vss vss vdd vss sg13g2_dfrbpq_1
xq2 divq2 div_clk vss vss vdd vss sg13g2_dfrbpq_1
xq3 divq3 div_clk vss vss vdd vss sg13g2_dfrbpq_1
xq4 divq4 div_clk vss vss vdd vss sg13g2_dfrbpq_1
xfb divfb div_clk vss vss vdd vss sg13g2_dfrbpq_1
cwire_clk div_clk vss 8f

* PUMP AND AMPLIFIER DIODES ON THE BIAS OUTPUTS
xupdiode icp_up icp_up vdd vdd sg13_lv_pmos w=2u l=2u ; the pump's UP diode
xdndiode icp_dn icp_dn vss vss sg13_lv_nmos w=1u l=2u ; the pump's DN diode
xampdiode iamp iamp vss vss sg13_lv_nmos w=2u l=1u ; the pump amplifier's bias diode

* RING NODE PROBES
* Zero in the transient. The small-signal run drives one at a time to read
* each stage node's capacitance.
iprobe1 0 xvco.r1 dc 0 ac 0
iprobe2 0 xvco.r2 dc 0 ac 0
iprobe3 0 xvco.r3 dc 0 ac 0
iprobe4 0 xvco.r4 dc 0 ac 0
iprobe5 0 xvco.r5 dc 0 ac 0

* The extracted core's operating point fails with KLU's default pivot
* threshold, and at the slow corner also without KLU. A pivot threshold of
* 0.1 and 1e12 ohm from every node to ground find it; the shunt draws 0.6 pA
* at mid-rail, a millionth of the pump current
* (doc/failures/extracted_operating_point.md).
.option klu pivrel=0.1 rshunt=1e12

.control
set num_threads=1
save v(vdd) v(en) v(ibias) v(clk_out) i(vmeascore) i(vmeasbuf) i(vmeasbias)
save v(xvco.r1) v(xvco.r2) v(xvco.r3) v(xvco.r4) v(xvco.r5)

* SUPPLY AND STANDBY PIN FROM THE STOP STATE
op
let vsupply = v(vdd)
let vstandby = v(ibias)
setplot const
let vsup = op1.vsupply
let vhalf = vsup/2
let ibias_standby_v = op1.vstandby
print ibias_standby_v

* STAGE NODE CAPACITANCE
* With en high the ring's operating point has every node at its trip point.
* A 10 GHz current into one node at a time gives its capacitance from the
* imaginary part of the admittance, far above the ring's own gain.
alter @ven[pwl] = [ 0 $&vsup 1 $&vsup ]
let stagecap = vector(5)
alter @iprobe1[acmag] = 1
ac lin 1 10g 10g
let cnode = imag(1/v(xvco.r1))/(2*pi*1e10)
setplot const
let stagecap[0] = ac1.cnode
alter @iprobe1[acmag] = 0
alter @iprobe2[acmag] = 1
ac lin 1 10g 10g
let cnode = imag(1/v(xvco.r2))/(2*pi*1e10)
setplot const
let stagecap[1] = ac2.cnode
alter @iprobe2[acmag] = 0
alter @iprobe3[acmag] = 1
ac lin 1 10g 10g
let cnode = imag(1/v(xvco.r3))/(2*pi*1e10)
setplot const
let stagecap[2] = ac3.cnode
alter @iprobe3[acmag] = 0
alter @iprobe4[acmag] = 1
ac lin 1 10g 10g
let cnode = imag(1/v(xvco.r4))/(2*pi*1e10)
setplot const
let stagecap[3] = ac4.cnode
alter @iprobe4[acmag] = 0
alter @iprobe5[acmag] = 1
ac lin 1 10g 10g
let cnode = imag(1/v(xvco.r5))/(2*pi*1e10)
setplot const
let stagecap[4] = ac5.cnode
alter @iprobe5[acmag] = 0
alter @ven[pwl] = [ 0 0 2n 0 3n $&vsup ]

* SCHEDULE
* One transient holds every point. Slots 0 to 15 are codes 0 to 15 at 0.35 V,
* slots 16 to 31 codes 15 down to 0 at 0.85 V, slots 32 and 33 code 8 at
* vdd/2 -/+ 50 mV, slot 34 code 0 at 0 V. A slot settles and then leaves room
* for its periods plus 1.2 more at an estimate that stays below 1.1 times
* the slow corner's frequency, so that whole periods always land inside it.
* The gain slots settle longer and count three periods, because their
* difference is small.
let nslots = 35
let slotcode = vector(35)
let slotvin = vector(35)
let slotstart = vector(35)
let slotend = vector(35)
let slotperiods = vector(35)
let tedge = 1n
set pwl0 = ( 0 0 )
set pwl1 = ( 0 0 )
set pwl2 = ( 0 0 )
set pwl3 = ( 0 0 )
set pwlv = ( 0 0.35 )
let tnow = 90n
let s = 0
while s lt nslots
  let code = s
  let vin = 0.35
  let festimate = 55 + 10*code
  let tsettle = 12n
  let periods = 1
  if s gt 15
    let code = 31 - s
    let vin = 0.85
    let festimate = 70 + 10.5*code
  end
  if s gt 31
    let code = 8
    let vin = vhalf - 0.05 + 0.1*(s - 32)
    let festimate = 130
    let tsettle = 40n
    let periods = 3
  end
  if s eq 34
    let code = 0
    let vin = 0
    let festimate = 45
    let periods = 1
  end
  let slotcode[s] = code
  let slotvin[s] = vin
  let slotperiods[s] = periods
  let bit0 = vsup*(code - 2*floor(code/2))
  let bit1 = vsup*(floor(code/2) - 2*floor(code/4))
  let bit2 = vsup*(floor(code/4) - 2*floor(code/8))
  let bit3 = vsup*floor(code/8)
  if s gt 0
    let tbegin = tnow + tedge
    set pwl0 = ( $pwl0 $&tnow $&bit0prev $&tbegin $&bit0 )
    set pwl1 = ( $pwl1 $&tnow $&bit1prev $&tbegin $&bit1 )
    set pwl2 = ( $pwl2 $&tnow $&bit2prev $&tbegin $&bit2 )
    set pwl3 = ( $pwl3 $&tnow $&bit3prev $&tbegin $&bit3 )
    set pwlv = ( $pwlv $&tnow $&vinprev $&tbegin $&vin )
    let slotstart[s] = tnow + tsettle
  else
    let slotstart[s] = tnow
  end
  let tnow = slotstart[s] + (periods + 1.2)/(festimate*1e6)
  let slotend[s] = tnow
  let bit0prev = bit0
  let bit1prev = bit1
  let bit2prev = bit2
  let bit3prev = bit3
  let vinprev = vin
  let s = s + 1
end
let tstop = tnow
alter @vband0[pwl] = [ $pwl0 ]
alter @vband1[pwl] = [ $pwl1 ]
alter @vband2[pwl] = [ $pwl2 ]
alter @vband3[pwl] = [ $pwl3 ]
alter @vctrl[pwl] = [ $pwlv ]

* TIME STEP
* The transient keeps gear at reltol 1e-4. Looser settings read single
* periods with errors that overlap_min and Kvco magnify: gear at 2e-4 moved
* them by up to 1.3%, trapezoidal integration at 2e-4 by 3% through its
* period jitter, and gear at 1e-3 read every band 1% slow and Kvco 6% high.
tran 200p $&tstop
rusage all

* RECORDS FOR THE POST SCRIPT
* The crossings and every band figure are taken from these files by
* benches/vco_bands_post.py.
let out = v(clk_out)
let enable = v(en)
let i_core = i(vmeascore)
let i_buffer = i(vmeasbuf)
let i_bias = i(vmeasbias)
* Ten digits keep time to 0.1 fs over a few microseconds
set numdgt=10
set wr_singlescale
set wr_vecnames
wrdata vco_bands_trace.txt out enable i_core i_buffer i_bias

setplot new
let slot = vector(35)
let table_code = const.slotcode
let table_vctrl = const.slotvin
let table_start = const.slotstart
let table_stop = const.slotend
let table_periods = const.slotperiods
wrdata vco_bands_slots.txt table_code table_vctrl table_start table_stop table_periods

setplot new
let stage = vector(5)
let capacitance = const.stagecap
wrdata vco_bands_stages.txt capacitance
.endc
.end
