VCO core band table for the model, every code at a list of vctrl levels

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* BIAS
* The bias block itself, fed by 10 uA from a kit PMOS source. Its pump and
* amplifier outputs have no load here and carry no current.
iref pref 0 10u
xrefdiode pref pref vdd vdd sg13_lv_pmos w=20u l=2u
xrefsource ibias pref vdd vdd sg13_lv_pmos w=20u l=2u
xbias ibias en vco_floor vco_unit icp_up icp_dn iamp vdd vss bias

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
save v(vdd) v(vco_out)
op
let vhalf = v(vdd)/2
let vsup = v(vdd)
setplot const
let vhalf = op1.vhalf
let vsup = op1.vsup

* SCHEDULE
* slot_code, slot_vctrl, slot_settle and slot_fmin come from the calling
* deck. A slot settles for its own time after its change and then holds 1.6
* periods at its lowest expected frequency. The first slot starts 60 ns after
* en. At the slow corner, code 0 at 0 V is within 0.05% of its settled
* frequency from 35 ns on.
let nslots = length(slot_code)
let slotstart = vector(nslots)
let slotend = vector(nslots)
let tedge = 1n
let tnow = 60n
let s = 0
while s lt nslots
  let code = slot_code[s]
  let vin = slot_vctrl[s]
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
    let slotstart[s] = tnow + slot_settle[s]
  else
    set pwl0 = ( 0 $&bit0 )
    set pwl1 = ( 0 $&bit1 )
    set pwl2 = ( 0 $&bit2 )
    set pwl3 = ( 0 $&bit3 )
    set pwlv = ( 0 $&vin )
    let slotstart[s] = tnow
  end
  let tnow = slotstart[s] + 1.6/slot_fmin[s]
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
rusage all

* RECORDS FOR THE BLOCK RUNS
* shale_lock/model_blocks.py takes every slot's first whole period from
* these files.
let out = v(vco_out)
* Ten digits keep time to 0.1 fs over a few microseconds
set numdgt=10
set wr_singlescale
set wr_vecnames
wrdata vco_bands_trace.dat out

setplot new
let slot = vector(nslots)
let table_code = const.slot_code
let table_vctrl = const.slot_vctrl
let table_start = const.slotstart
let table_stop = const.slotend
wrdata vco_bands_slots.dat table_code table_vctrl table_start table_stop
.endc
.end
