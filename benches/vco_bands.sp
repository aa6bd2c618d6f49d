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
xdiv div_clk vss vss vss vss vss vdd fb vdd vss divider
xlogic logic_buf logic_clk vdd vss sg13g2_buf_1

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
let stage_cap_min_ff = vecmin(stagecap)*1e15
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

* RISING CROSSINGS OF CLK_OUT
* Crossing times come from vector arithmetic, not from meas, which prints a
* line for every call.
let tall = time
let npoints = length(tall)
let vbefore = v(clk_out)[0,npoints-2]
let vafter = v(clk_out)[1,npoints-1]
let tbefore = tall[0,npoints-2]
let tafter = tall[1,npoints-1]
let rising = (vbefore lt vhalf)*(vafter ge vhalf)
let tcross = tbefore + (vhalf - vbefore)*(tafter - tbefore)/(vafter - vbefore + 1e-30)
let tnever = 1

* START-UP FROM THE STOP STATE
let ven0 = v(en)[0,npoints-2]
let ven1 = v(en)[1,npoints-1]
let enrise = (ven0 lt vhalf)*(ven1 ge vhalf)
let ten = vecmin((tbefore + (vhalf - ven0)*(tafter - tbefore)/(ven1 - ven0 + 1e-30))*enrise + tnever*(1 - enrise))
let anyedge = ((vbefore lt vhalf)*(vafter ge vhalf) + (vbefore gt vhalf)*(vafter le vhalf))*(tbefore ge ten)
let tfirstedge = vecmin((tbefore + (vhalf - vbefore)*(tafter - tbefore)/(vafter - vbefore + 1e-30))*anyedge + tnever*(1 - anyedge))

* PERIODS IN EVERY SLOT
let freq = 0*vector(35)
let periodstart = 0*vector(35)
let periodend = 0*vector(35)
let failures = 0
let s = 0
while s lt nslots
  let tfrom = slotstart[s]
  let tlast = slotend[s]
  let periods = slotperiods[s]
  let later = rising*(tcross gt tfrom)
  let first = vecmin(tcross*later + tnever*(1 - later))
  let edge = first
  let k = 0
  while k lt periods
    let later = later*(tcross gt edge)
    let edge = vecmin(tcross*later + tnever*(1 - later))
    let k = k + 1
  end
  if first gt tfrom & edge gt first & edge lt tlast
    let freq[s] = periods/(edge - first)/1e6
    let periodstart[s] = first
    let periodend[s] = edge
  else
    let failures = failures + 1
    let code = slotcode[s]
    let vin = slotvin[s]
    echo "error: no whole clk_out period in slot $&s (code $&code, vctrl $&vin)"
  end
  let s = s + 1
end

if ten ge tnever | tfirstedge ge slotstart[0]
  let failures = failures + 1
  echo "error: no clk_out edge between en rising and the first slot"
end

* SUPPLY CURRENTS AND EDGES AT THE CODE 8 MID POINT
if failures eq 0
  let window = (tbefore ge periodstart[32])*(tafter le periodend[32])
  let dt = (tafter - tbefore)*window
  let icore = mean(dt*(i(vmeascore)[0,npoints-2] + i(vmeascore)[1,npoints-1])/2)/mean(dt)
  let ibuf = mean(dt*(i(vmeasbuf)[0,npoints-2] + i(vmeasbuf)[1,npoints-1])/2)/mean(dt)
  let ibiasblock = mean(dt*(i(vmeasbias)[0,npoints-2] + i(vmeasbias)[1,npoints-1])/2)/mean(dt)
  let vlow = 0.1*vsup
  let vhigh = 0.9*vsup
  let crosslow = (vbefore lt vlow)*(vafter ge vlow)*(tbefore ge periodstart[32])
  let tlow = vecmin((tbefore + (vlow - vbefore)*(tafter - tbefore)/(vafter - vbefore + 1e-30))*crosslow + tnever*(1 - crosslow))
  let crosshigh = (vbefore lt vhigh)*(vafter ge vhigh)*(tbefore ge tlow)
  let thigh = vecmin((tbefore + (vhigh - vbefore)*(tafter - tbefore)/(vafter - vbefore + 1e-30))*crosshigh + tnever*(1 - crosshigh))
  let fallhigh = (vbefore gt vhigh)*(vafter le vhigh)*(tbefore ge thigh)
  let tfallhigh = vecmin((tbefore + (vhigh - vbefore)*(tafter - tbefore)/(vafter - vbefore - 1e-30))*fallhigh + tnever*(1 - fallhigh))
  let falllow = (vbefore gt vlow)*(vafter le vlow)*(tbefore ge tfallhigh)
  let tfalllow = vecmin((tbefore + (vlow - vbefore)*(tafter - tbefore)/(vafter - vbefore - 1e-30))*falllow + tnever*(1 - falllow))
  if tlow lt periodstart[32] | thigh lt tlow | tfallhigh lt thigh | tfalllow lt tfallhigh | tfalllow gt periodend[32]
    let failures = failures + 1
    echo "error: no whole clk_out edge pair at the code 8 mid point"
  end
end

* FIGURES
if failures eq 0
  let flow = freq[0,15]
  let fhigh = freq[16,31]
  let k = 0
  while k lt 16
    let fhigh[k] = freq[31 - k]
    let k = k + 1
  end
  let spans = fhigh - flow
  let steplow = abs(flow[1,15] - flow[0,14])
  let stephigh = abs(fhigh[1,15] - fhigh[0,14])
  let narrower = spans[0,14]
  let k = 0
  while k lt 15
    if spans[k + 1] lt narrower[k]
      let narrower[k] = spans[k + 1]
    end
    let bandlow = flow[k]
    let bandhigh = fhigh[k]
    echo "band $&k: $&bandlow to $&bandhigh MHz"
    let k = k + 1
  end
  let bandlow = flow[15]
  let bandhigh = fhigh[15]
  echo "band 15: $&bandlow to $&bandhigh MHz"
  if vecmin(narrower) gt 0
    let coverage_low_mhz = flow[0]
    let coverage_high_mhz = fhigh[15]
    let overlap_min = vecmin((fhigh[0,14] - flow[1,15])/narrower)
    let band_step_max_mhz = vecmax(steplow)
    if vecmax(stephigh) gt band_step_max_mhz
      let band_step_max_mhz = vecmax(stephigh)
    end
    let kvco_mhz_per_v = (freq[33] - freq[32])/0.1
    let step_room_mhz = 2*0.14*kvco_mhz_per_v
    let step_room_left_mhz = step_room_mhz - band_step_max_mhz
    let startup_ns = (tfirstedge - ten)*1e9
    let f_vctrl0_mhz = freq[34]
    let f_mid_mhz = freq[32]
    let vco_core_ua = icore*1e6
    let out_buffer_ua = ibuf*1e6
    let bias_ua = ibiasblock*1e6
    let clk_out_rise_ps = (thigh - tlow)*1e12
    let clk_out_fall_ps = (tfalllow - tfallhigh)*1e12
    print coverage_low_mhz
    print coverage_high_mhz
    print overlap_min
    print band_step_max_mhz
    print step_room_mhz
    print step_room_left_mhz
    print kvco_mhz_per_v
    print stage_cap_min_ff
    print startup_ns
    print ibias_standby_v
    print f_vctrl0_mhz
    print f_mid_mhz
    print vco_core_ua
    print out_buffer_ua
    print bias_ua
    print clk_out_rise_ps
    print clk_out_fall_ps
  else
    echo "error: a band has no positive span"
  end
else
  echo "error: $&failures failed checks, no figures printed"
end
.endc
.end
