VCO band table, 16 codes at vctrl 0.35 and 0.85 V, with drift and supply at the locked point

* SUPPLY AND AMMETERS
vsupply vdd 0 pwl(0 {vdd} 1 {vdd})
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

* TEMPERATURE AND MISMATCH PROBE
* Two equal diodes at 1 uA. Their voltage shows that each temperature step
* moves the models, and they differ only in a mismatch sample.
iproba 0 proba 1u
iprobb 0 probb 1u
xproba proba proba vss vss sg13_lv_nmos w=1u l=1u ; near threshold at 1 uA, -0.56 mV a degree on ss (make temperature_step)
xprobb probb probb vss vss sg13_lv_nmos w=1u l=1u ; same device, apart only by its own mismatch draw
btemp tcircuit 0 v=temper
rtemp tcircuit 0 1meg

* RING START
* Zero in the band table. The drift runs start with en high from the ring's
* trip point, and a 20 uA pulse of 0.3 ns (6 fC, about 0.2 V on a 30 fF
* stage node) tips it into oscillation.
ikick 0 xvco.r1 pwl(0 0 1 0)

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
save v(proba) v(probb) v(tcircuit)

* SUPPLY AND STANDBY PIN FROM THE STOP STATE
op
let vsupply = v(vdd)
let vstandby = v(ibias)
let probesplit = abs(v(proba) - v(probb))
let tnow = v(tcircuit)
setplot const
let vsup = op1.vsupply
let vhalf = vsup/2
let tcorner = op1.tnow
let probe_split = op1.probesplit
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
set bandplot = $curplot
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

* DRIFT AND SUPPLY
* Only the nominal run measures them, because no mismatch row reads them. A
* mismatch sample, told apart by the probe diodes, ends with the band table.
* The deck picks the band and steps the temperature, and the post script
* checks each choice against its own.
setplot const
let drift_run = probe_split lt 1e-7
let target = 160e6
let tlow = -40
let thigh = 85
let tend = tlow
if abs(thigh - tcorner) gt abs(tcorner - tlow)
  let tend = thigh
end
let steps = ceil(abs(tend - tcorner)/12.5)
let tstep = (tend - tcorner)/steps
let band = -1
let vlock = 0
let first = 0
let final = 0
let runs = 0
if drift_run

* Band ends of the table, one period a slot
setplot $bandplot
let fband = vector(35)
let s = 0
while s lt 35
  let tfrom = const.slotstart[s]
  let edgea = -1
  let edgeb = -1
  meas tran edgea when v(clk_out)=$&const.vhalf rise=1 from=$&tfrom > /dev/null
  meas tran edgeb when v(clk_out)=$&const.vhalf rise=2 from=$&tfrom > /dev/null
  if edgea lt tfrom
    echo Error: band table slot $&s holds no rising edge
  end
  if edgeb gt const.slotend[s]
    echo Error: band table slot $&s holds no whole period
  end
  let fband[s] = 1/(edgeb - edgea)
  let s = s + 1
end
setplot const
let fband = {$bandplot}.fband

* Codes whose span holds the target, and one either side
let lowest = -1
let highest = -1
let code = 0
while code lt 16
  if fband[code] le target
    if fband[31 - code] ge target
      if lowest lt 0
        let lowest = code
      end
      let highest = code
    end
  end
  let code = code + 1
end
if lowest lt 0
  echo Error: no band spans 160 MHz between 0.35 and 0.85 V
end
let first = lowest - 1
if first lt 0
  let first = 0
end
let final = highest + 1
if final gt 15
  let final = 15
end

* Runs
* Stage 0 counts the codes at mid-rail, stage 1 reads the picked band at
* 0.35 and 0.85 V and the locked point at three supplies, stage 2 repeats
* the band ends one temperature step further each run, and stage 3 reads
* the floor alone at the far end when the stepping stopped before it.
* A slot is sized for a frequency below the one expected there, so that its
* periods always fit: 10% below the code's 0.35 V frequency at mid-rail, 20%
* below the band table at the corner, 25% and 30% below it over the
* temperature steps, where the ring on the floor alone moved up to 15.4%
* over the whole range (slow).
* The supply points settle 25 ns and count three periods, because their
* difference is small.
let bcode = vector(16)
let bvin = vector(16)
let bvdd = vector(16)
let bper = vector(16)
let bfest = vector(16)
let bsettle = vector(16)
let bstart = vector(16)
let bstop = vector(16)
let bfreq = vector(16)
let stage = 0
let k = 0
while stage lt 4
  let runs = runs + 1
  let count = 0
  let btemp = tcorner
  if stage eq 0
    let code = first
    while code le final
      let bcode[count] = code
      let bvin[count] = vhalf
      let bvdd[count] = vsup
      let bper[count] = 1
      let bfest[count] = 0.9*fband[code]
      let bsettle[count] = 12n
      let count = count + 1
      let code = code + 1
    end
  end
  if stage eq 1
    let bcode[0] = band
    let bvin[0] = 0.35
    let bfest[0] = 0.8*fband[band]
    let bcode[1] = band
    let bvin[1] = 0.85
    let bfest[1] = 0.8*fband[31 - band]
    let bvdd[0] = vsup
    let bvdd[1] = vsup
    let bper[0] = 1
    let bper[1] = 1
    let bsettle[0] = 12n
    let bsettle[1] = 12n
    let point = 2
    while point lt 5
      let bcode[point] = band
      let bvin[point] = vlock
      let bvdd[point] = vsup
      let bper[point] = 3
      let bfest[point] = 0.9*target
      let bsettle[point] = 25n
      let point = point + 1
    end
    let bvdd[3] = vsup - 0.05
    let bvdd[4] = vsup + 0.05
    let count = 5
  end
  if stage eq 2
    let btemp = tcorner + k*tstep
    let bcode[0] = band
    let bvin[0] = 0.35
    let bfest[0] = 0.75*fband[band]
    let bcode[1] = band
    let bvin[1] = 0.85
    let bfest[1] = 0.75*fband[31 - band]
    let bvdd[0] = vsup
    let bvdd[1] = vsup
    let bper[0] = 1
    let bper[1] = 1
    let bsettle[0] = 12n
    let bsettle[1] = 12n
    let count = 2
    if k eq steps
      let bcode[2] = 0
      let bvin[2] = 0
      let bvdd[2] = vsup
      let bper[2] = 1
      let bfest[2] = 0.7*fband[34]
      let bsettle[2] = 12n
      let count = 3
    end
  end
  if stage eq 3
    let btemp = tend
    let bcode[0] = 0
    let bvin[0] = 0
    let bvdd[0] = vsup
    let bper[0] = 1
    let bfest[0] = 0.7*fband[34]
    let bsettle[0] = 12n
    let count = 1
  end

  * Schedule, the first slot after the start kick
  let s = 0
  let tnow = 0
  while s lt count
    let code = bcode[s]
    let bit0 = vsup*(code - 2*floor(code/2))
    let bit1 = vsup*(floor(code/2) - 2*floor(code/4))
    let bit2 = vsup*(floor(code/4) - 2*floor(code/8))
    let bit3 = vsup*floor(code/8)
    let vin = bvin[s]
    let vsource = bvdd[s]
    if s eq 0
      set pwl0 = ( 0 $&bit0 )
      set pwl1 = ( 0 $&bit1 )
      set pwl2 = ( 0 $&bit2 )
      set pwl3 = ( 0 $&bit3 )
      set pwlv = ( 0 $&vin )
      set pwls = ( 0 $&vsource )
      let bstart[s] = 25n
    else
      let tbegin = tnow + 1n
      set pwl0 = ( $pwl0 $&tnow $&bit0prev $&tbegin $&bit0 )
      set pwl1 = ( $pwl1 $&tnow $&bit1prev $&tbegin $&bit1 )
      set pwl2 = ( $pwl2 $&tnow $&bit2prev $&tbegin $&bit2 )
      set pwl3 = ( $pwl3 $&tnow $&bit3prev $&tbegin $&bit3 )
      set pwlv = ( $pwlv $&tnow $&vinprev $&tbegin $&vin )
      set pwls = ( $pwls $&tnow $&vsourceprev $&tbegin $&vsource )
      let bstart[s] = tnow + bsettle[s]
    end
    let tnow = bstart[s] + (bper[s] + 1.2)/bfest[s]
    let bstop[s] = tnow
    let bit0prev = bit0
    let bit1prev = bit1
    let bit2prev = bit2
    let bit3prev = bit3
    let vinprev = vin
    let vsourceprev = vsource
    let s = s + 1
  end
  alter @vband0[pwl] = [ $pwl0 ]
  alter @vband1[pwl] = [ $pwl1 ]
  alter @vband2[pwl] = [ $pwl2 ]
  alter @vband3[pwl] = [ $pwl3 ]
  alter @vctrl[pwl] = [ $pwlv ]
  alter @vsupply[pwl] = [ $pwls ]
  alter @ven[pwl] = [ 0 $&vsup 1 $&vsup ]
  alter @ikick[pwl] = [ 0 0 1n 0 1.2n 20u 1.5n 0 ]
  option temp=$&btemp
  tran 200p $&tnow

  * Whole periods of every slot
  set runplot = $curplot
  let freqs = vector(16)
  let s = 0
  while s lt count
    let tfrom = const.bstart[s]
    let edgea = -1
    let edgeb = -1
    meas tran edgea when v(clk_out)=$&const.vhalf rise=1 from=$&tfrom > /dev/null
    if const.bper[s] eq 3
      meas tran edgeb when v(clk_out)=$&const.vhalf rise=4 from=$&tfrom > /dev/null
    else
      meas tran edgeb when v(clk_out)=$&const.vhalf rise=2 from=$&tfrom > /dev/null
    end
    if edgea lt tfrom
      echo Error: drift run $&const.runs slot $&s holds no rising edge
    end
    if edgeb gt const.bstop[s]
      echo Error: drift run $&const.runs slot $&s holds no whole period
    end
    let freqs[s] = const.bper[s]/(edgeb - edgea)
    let s = s + 1
  end
  setplot const
  let bfreq = {$runplot}.freqs
  setplot $runplot

  * Records of the run
  let out = v(clk_out)
  let probe = v(proba)
  let temperature = v(tcircuit)
  set numdgt=10
  set wr_singlescale
  set wr_vecnames
  wrdata vco_bands_drift{$&const.runs}.txt out probe temperature
  setplot new
  let slot = vector(const.count)
  let table_stage = vector(const.count)
  let table_code = vector(const.count)
  let table_vctrl = vector(const.count)
  let table_vdd = vector(const.count)
  let table_start = vector(const.count)
  let table_stop = vector(const.count)
  let table_periods = vector(const.count)
  let s = 0
  while s lt const.count
    let table_stage[s] = const.stage
    let table_code[s] = const.bcode[s]
    let table_vctrl[s] = const.bvin[s]
    let table_vdd[s] = const.bvdd[s]
    let table_start[s] = const.bstart[s]
    let table_stop[s] = const.bstop[s]
    let table_periods[s] = const.bper[s]
    let s = s + 1
  end
  wrdata vco_bands_drift{$&const.runs}_slots.txt table_stage table_code table_vctrl table_vdd table_start table_stop table_periods
  setplot const

  * Next run
  if stage eq 0
    * nearest the target at mid-rail, the lower code on a tie
    let s = 0
    let distance = 1e12
    while s lt count
      if abs(bfreq[s] - target) lt distance
        let distance = abs(bfreq[s] - target)
        let band = bcode[s]
        let fmid = bfreq[s]
      end
      let s = s + 1
    end
    if fmid ge target
      let vlock = 0.35 + (target - fband[band])*(vhalf - 0.35)/(fmid - fband[band])
    else
      let vlock = vhalf + (target - fmid)*(0.85 - vhalf)/(fband[31 - band] - fmid)
    end
    let stage = 1
  else
    let reach = (bfreq[0] le target) and (bfreq[1] ge target)
    if stage eq 3
      let stage = 4
    else
      if k eq steps
        let stage = 4
      else
        if reach
          let stage = 2
          let k = k + 1
        else
          let stage = 3
        end
      end
    end
  end
end
end

* Summary of the drift runs
setplot new
let summary = vector(1)
let drift_band = const.band
let drift_vlock = const.vlock
let drift_first = const.first
let drift_final = const.final
let drift_runs = const.runs
let drift_measured = const.drift_run
let drift_probe_split = const.probe_split
let drift_corner = const.tcorner
let drift_end = const.tend
let drift_steps = const.steps
wrdata vco_bands_drift.txt drift_measured drift_probe_split drift_band drift_vlock drift_first drift_final drift_runs drift_corner drift_end drift_steps
.endc
.end
