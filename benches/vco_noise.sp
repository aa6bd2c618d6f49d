VCO period jitter at the locked point, estimated from small-signal noise

* Method. ngspice's devices are silent in a transient and it has no periodic
* noise analysis, so the period jitter is an estimate from .noise at the
* locked point (N = 16, 160 MHz, the band that calibration picks at vdd/2).
* Two parts are added as variances:
* - Starving current. The noise on the shared gates sum and nst (floor,
*   V-to-I, DAC, mirrors and the bias chain) is referred to vctrl through
*   the DC gain from vctrl, turned into frequency noise through the measured
*   Kvco, and averaged over one period: var(T) = T^4 int S_f sinc^2(pi f T) df
*   from the loop crossover up. The two gates are averaged, which is exact
*   for the shared part and counts the NMOS-only mirror twice.
* - Ring stages. A copy of one stage is held at the ring's switching point
*   with its gates at the core's operating voltages. Its short-circuit noise
*   current S_v/|Z|^2 is integrated over one stage delay td = T/10, and the
*   charge error over the charging current gives each edge's time error.
*   Half of it is taken because both halves conduct at the switching point
*   while an edge is driven by one, and the 10 edges of a period add.

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* BIAS
* The bias block itself, fed by 10 uA from a kit PMOS source as in the other
* benches. The source's noise is counted with the chain's. The pump and
* amplifier outputs have no load here and carry no current.
iref pref 0 10u
xrefdiode pref pref vdd vdd sg13_lv_pmos w=20u l=2u
xrefsource ibias pref vdd vdd sg13_lv_pmos w=20u l=2u
xbias ibias en vco_floor vco_unit icp_up icp_dn iamp vdd vss bias

* ENABLE AND CONTROL
ven en 0 pwl(0 0 2n 0 3n {vdd})
vctrl vctrl 0 pwl(0 0.6 1 0.6) ac 1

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
xvco vctrl band0 band1 band2 band3 en vco_floor vco_unit vco_out vdd vss vco_core

* LOAD
* The output buffer's level restorer, as in spice/out_buffer.spice
xrn restored vco_out vss vss sg13_lv_nmos w=0.5u l=0.13u
xrp restored vco_out vdd vdd sg13_lv_pmos w=1u l=0.13u
cnext restored vss 5f ; the taper's first gates

* STAGE COPY
* Ring stage 1 of spice/vco_core.spice. Its gates and input are set from the
* core's operating point before the noise runs. The ideal gate sources keep
* the shared bias noise out of this part. Its load cancels in S_v/|Z|^2.
vstagesup vdd vdd_stage 0
vstagep pgate 0 dc 0.6
vstagen ngate 0 dc 0.6
vstagein rin 0 dc 0.6 ac 1
xsps rps pgate vdd_stage vdd sg13_lv_pmos w=16u l=0.5u ng=8
xspi rout rin rps vdd sg13_lv_pmos w=8u l=0.13u ng=2
xsni rout rin rns vss sg13_lv_nmos w=4u l=0.13u ng=2
xsns rns ngate vss vss sg13_lv_nmos w=4u l=0.5u ng=4
xsc vss rout cap_cmim w=2.5u l=2.5u
istageprobe 0 rout dc 0 ac 1

* KLU breaks .noise, so the default solver is kept. The 1e12 ohm shunt from
* every node helps the extracted core's operating point
* (doc/failures/extracted_operating_point.md) and adds no noise worth counting.
.option rshunt=1e12

.control
set num_threads=1
save v(vdd) v(vco_out)

* CONSTANTS
let ftarget = 160e6
let tperiod = 1/ftarget
let tdelay = tperiod/10 ; five stages, two edges each
let floop = 430e3 ; lowest loop crossover, below which the loop tracks the VCO
let npass = 3
let band = 0
let fhalf = 0
let vlow = 0
let vhigh = 0
let flow = 0
let fhigh = 0
let vlock = 0
let failures = 0

* RESULTS KEPT ACROSS ANALYSES
* An assignment to const.NAME reaches only a vector that already exists there.
let vsup = 0
let freqs = 0
let vsumop = 0
let vnstop = 0
let vtripop = 0
let vringop = 0
let istage = 0
let vstageout = 0
let fgrid = 0
let ssum = 0
let snst = 0
let zstage = 0
let sstage = 0

* SUPPLY FROM THE STOP STATE
op
let const.vsup = v(vdd)
setplot const
let vhalf = vsup/2

* FREQUENCY SLOTS
* Pass 0 counts the 16 bands at vdd/2, as calibration does with the filter
* held, and keeps the band nearest 160 MHz. Pass 1 finds the band's
* frequency 150 mV either side of vdd/2, and pass 2 measures Kvco 50 mV
* either side of the interpolated lock voltage. A slot settles for 12 ns
* and then leaves room for its periods plus 1.2 at a low estimate.
let pass = 0
while pass lt npass
  setplot const
  let nslots = 16
  let periods = 1
  if pass gt 0
    let nslots = 2
    let periods = 3
  end
  let slotstart = vector(nslots)
  let slotend = vector(nslots)
  let slotvin = vector(nslots)
  set pwl0 = ( 0 0 )
  set pwl1 = ( 0 0 )
  set pwl2 = ( 0 0 )
  set pwl3 = ( 0 0 )
  let tnow = 80n
  let s = 0
  while s lt nslots
    let code = band
    let vin = 0.6
    let festimate = 40e6 + 9e6*s
    if pass eq 0
      let code = s
      let vin = vhalf
    end
    if pass eq 1
      let vin = vhalf - 0.15 + 0.3*s
      let festimate = 0.6*fhalf
    end
    if pass eq 2
      let vin = vlock - 0.05 + 0.1*s
      let festimate = 0.8*ftarget
    end
    let bit0 = vsup*(code - 2*floor(code/2))
    let bit1 = vsup*(floor(code/2) - 2*floor(code/4))
    let bit2 = vsup*(floor(code/4) - 2*floor(code/8))
    let bit3 = vsup*floor(code/8)
    if s eq 0
      set pwl0 = ( 0 $&bit0 )
      set pwl1 = ( 0 $&bit1 )
      set pwl2 = ( 0 $&bit2 )
      set pwl3 = ( 0 $&bit3 )
      set pwlv = ( 0 $&vin )
      let slotstart[s] = tnow
    else
      let tbegin = tnow + 1n
      set pwl0 = ( $pwl0 $&tnow $&bit0prev $&tbegin $&bit0 )
      set pwl1 = ( $pwl1 $&tnow $&bit1prev $&tbegin $&bit1 )
      set pwl2 = ( $pwl2 $&tnow $&bit2prev $&tbegin $&bit2 )
      set pwl3 = ( $pwl3 $&tnow $&bit3prev $&tbegin $&bit3 )
      set pwlv = ( $pwlv $&tnow $&vinprev $&tbegin $&vin )
      let slotstart[s] = tnow + 12n
    end
    let slotvin[s] = vin
    let tnow = slotstart[s] + (periods + 1.2)/festimate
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
  tran 200p $&tstop

  * RISING CROSSINGS OF VCO_OUT
  let tall = time
  let npoints = length(tall)
  let vbefore = v(vco_out)[0,npoints-2]
  let vafter = v(vco_out)[1,npoints-1]
  let tbefore = tall[0,npoints-2]
  let tafter = tall[1,npoints-1]
  let rising = (vbefore lt vhalf)*(vafter ge vhalf)
  let tcross = tbefore + (vhalf - vbefore)*(tafter - tbefore)/(vafter - vbefore + 1e-30)
  let slotfreq = 0*vector(nslots)
  let s = 0
  while s lt nslots
    let tfrom = slotstart[s]
    let later = rising*(tcross gt tfrom)
    let first = vecmin(tcross*later + 1*(1 - later))
    let edge = first
    let k = 0
    while k lt periods
      let later = later*(tcross gt edge)
      let edge = vecmin(tcross*later + 1*(1 - later))
      let k = k + 1
    end
    if first gt tfrom & edge gt first & edge lt slotend[s]
      let slotfreq[s] = periods/(edge - first)
    else
      let failures = failures + 1
      echo "error: no whole vco_out period in slot $&s of pass $&pass"
    end
    let s = s + 1
  end
  let const.freqs = slotfreq
  setplot const

  * NEXT SCHEDULE
  if pass eq 0
    let s = 0
    let nearest = 1e12
    while s lt 16
      let miss = abs(freqs[s] - ftarget)
      if miss lt nearest
        let nearest = miss
        let band = s
        let fhalf = freqs[s]
      end
      let s = s + 1
    end
  end
  if pass eq 1
    let vlow = vhalf - 0.15
    let vhigh = vhalf + 0.15
    let flow = freqs[0]
    let fhigh = freqs[1]
    if ftarget lt fhalf
      let vlock = vlow + (ftarget - flow)*(vhalf - vlow)/(fhalf - flow)
    else
      let vlock = vhalf + (ftarget - fhalf)*(vhigh - vhalf)/(fhigh - fhalf)
    end
  end
  if pass eq 2
    let kvco = (freqs[1] - freqs[0])/0.1
    let vlock = vlock + (ftarget - (freqs[0] + freqs[1])/2)/kvco
  end
  let pass = pass + 1
end

if failures gt 0
  echo "error: $&failures slots without a whole period, no figures printed"
  quit
end

* OPERATING POINT AT THE SWITCHING POINT
* With en high and vctrl at the lock voltage the ring's operating point has
* every node at its switching point.
let bit0 = vsup*(band - 2*floor(band/2))
let bit1 = vsup*(floor(band/2) - 2*floor(band/4))
let bit2 = vsup*(floor(band/4) - 2*floor(band/8))
let bit3 = vsup*floor(band/8)
alter @vband0[pwl] = [ 0 $&bit0 1 $&bit0 ]
alter @vband1[pwl] = [ 0 $&bit1 1 $&bit1 ]
alter @vband2[pwl] = [ 0 $&bit2 1 $&bit2 ]
alter @vband3[pwl] = [ 0 $&bit3 1 $&bit3 ]
alter @ven[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @vctrl[pwl] = [ 0 $&vlock 1 $&vlock ]
save v(xvco.sum) v(xvco.nst) v(xvco.r5) v(xvco.r1) v(rout) i(vstagesup)
op
let const.vsumop = v(xvco.sum)
let const.vnstop = v(xvco.nst)
let const.vtripop = v(xvco.r5)
let const.vringop = v(xvco.r1)
setplot const
alter @vstagep[dc] = $&vsumop
alter @vstagen[dc] = $&vnstop
alter @vstagein[dc] = $&vtripop
op
let const.istage = abs(i(vstagesup))
let const.vstageout = v(rout)
setplot const
let stage_current_ua = istage*1e6

* SHARED GATE NOISE
* The save list would leave the noise runs with nothing to write.
delete all
noise v(xvco.sum) vctrl dec 50 100k 20g
setplot previous
let const.ssum = (onoise_spectrum/(onoise_spectrum[0]/inoise_spectrum[0]))^2
let const.fgrid = frequency
setplot const
noise v(xvco.nst) vctrl dec 50 100k 20g
setplot previous
let const.snst = (onoise_spectrum/(onoise_spectrum[0]/inoise_spectrum[0]))^2
setplot const

* STAGE NOISE CURRENT
ac dec 50 100k 20g
let const.zstage = mag(v(rout))
setplot const
noise v(rout) vstagein dec 50 100k 20g
setplot previous
let const.sstage = (onoise_spectrum/zstage)^2
setplot const

* PERIOD JITTER
* Past two lobes sinc^2 is replaced by its mean 1/(2x^2), because the
* logarithmic grid cannot follow its lobes.
let npoints = length(fgrid)
let inband = fgrid ge floop
let xperiod = pi*fgrid*tperiod
let wperiod = (xperiod le 2*pi)*(sin(xperiod)/xperiod)^2 + (xperiod gt 2*pi)/(2*xperiod^2)
let xstage = pi*fgrid*tdelay
let wstage = (xstage le 2*pi)*(sin(xstage)/xstage)^2 + (xstage gt 2*pi)/(2*xstage^2)
let sfreq = kvco^2*(ssum + snst)/2
let gbias = inband*sfreq*wperiod
let gstage = inband*sstage/2*wstage
let df = fgrid[1,npoints-1] - fgrid[0,npoints-2]
let varfreq = mean(df*(gbias[0,npoints-2] + gbias[1,npoints-1])/2)*(npoints - 1)
let varcharge = mean(df*(gstage[0,npoints-2] + gstage[1,npoints-1])/2)*(npoints - 1)*tdelay^2
let jitter_bias_ps = tperiod^2*sqrt(varfreq)*1e12
let jitter_ring_ps = sqrt(10*varcharge)/istage*1e12
let period_jitter_ps = sqrt(jitter_bias_ps^2 + jitter_ring_ps^2)

* FIGURES
let band_code = band
let vctrl_lock_v = vlock
let kvco_mhz_per_v = kvco/1e6
let f_half_mhz = fhalf/1e6
let vtrip_v = vtripop
let vstage_out_v = vstageout
let vring_v = vringop
let gate_noise_1mhz_nv = sqrt(ssum[50])*1e9 ; vctrl-referred, sum gate
let stage_noise_1ghz_pa = sqrt(sstage[200])*1e12
print band_code
print f_half_mhz
print vctrl_lock_v
print kvco_mhz_per_v
print vtrip_v
print vring_v
print vstage_out_v
print stage_current_ua
print gate_noise_1mhz_nv
print stage_noise_1ghz_pa
print jitter_bias_ps
print jitter_ring_ps
print period_jitter_ps
.endc
.end
