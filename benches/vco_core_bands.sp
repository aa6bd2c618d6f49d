VCO core band table alone, 16 codes at vctrl 0.35 and 0.85 V

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* BIAS
* The bias block is not drawn, so its current chain is repeated here with the
* sizes of spice/bias.spice (xinsw, xindiode, xpref, xpdiode, xunit, xfloor),
* fed by 10 uA from a kit PMOS source as in vco_bands.
iref pref 0 10u
xrefdiode pref pref vdd vdd sg13_lv_pmos w=20u l=2u
xrefsource ibias pref vdd vdd sg13_lv_pmos w=20u l=2u
xinsw ibias vdd ndiode vss sg13_lv_nmos w=2u l=0.13u
xindiode ndiode ndiode vss vss sg13_lv_nmos w=10u l=2u ng=10
xpref pdiode ndiode vss vss sg13_lv_nmos w=4u l=2u ng=4
xpdiode pdiode pdiode vdd vdd sg13_lv_pmos w=4u l=2u ng=4
xunit vco_unit pdiode vdd vdd sg13_lv_pmos w=3u l=2u ng=2
xfloor vco_floor pdiode vdd vdd sg13_lv_pmos w=3.3u l=2u ng=4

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
xvco vctrl band0 band1 band2 band3 en vco_floor vco_unit vco_out vdd vss vco_core

* LOAD
* The output buffer's level restorer, as in spice/out_buffer.spice
xrn restored vco_out vss vss sg13_lv_nmos w=0.5u l=0.13u
xrp restored vco_out vdd vdd sg13_lv_pmos w=1u l=0.13u
cnext restored vss 5f ; the taper's first gates

* KLU with the pivot threshold and shunt of the other decks
.option klu pivrel=0.1 rshunt=1e12

.control
set num_threads=1
save v(vdd) v(vco_out) v(en)
op
let vhalf = v(vdd)/2
let vsup = v(vdd)
setplot const
let vhalf = op1.vhalf
let vsup = op1.vsup

* SCHEDULE
* Slots 0 to 15 are codes 0 to 15 at 0.35 V, slots 16 to 31 codes 15 down to
* 0 at 0.85 V. A slot settles for 12 ns and then leaves room for one period
* plus 1.2 more at an estimate below 1.1 times the slow corner's frequency.
let nslots = 32
let slotcode = vector(32)
let slotvin = vector(32)
let slotstart = vector(32)
let slotend = vector(32)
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
  if s gt 15
    let code = 31 - s
    let vin = 0.85
    let festimate = 70 + 10.5*code
  end
  let slotcode[s] = code
  let slotvin[s] = vin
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
    let slotstart[s] = tnow + 12n
  else
    let slotstart[s] = tnow
  end
  let tnow = slotstart[s] + 2.2/(festimate*1e6)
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

* gear at reltol 1e-4, as in vco_bands
tran 200p $&tstop
rusage all

* RECORDS FOR THE POST SCRIPT
* benches/vco_bands_post.py takes the crossings and the band figures from
* these files.
let out = v(vco_out)
* Ten digits keep time to 0.1 fs over a few microseconds
set numdgt=10
set wr_singlescale
set wr_vecnames
wrdata vco_bands_trace.txt out

setplot new
let slot = vector(32)
let table_code = const.slotcode
let table_vctrl = const.slotvin
let table_start = const.slotstart
let table_stop = const.slotend
let table_periods = slot*0 + 1
wrdata vco_bands_slots.txt table_code table_vctrl table_start table_stop table_periods
.endc
.end
