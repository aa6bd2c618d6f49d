Charge pump output currents for the model, one weight bit and one direction at a time

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* BIAS
* 10 uA from a kit PMOS source, as in the other benches
iref pref 0 10u
xrefdiode pref pref vdd vdd sg13_lv_pmos w=20u l=2u
xrefsource ibias pref vdd vdd sg13_lv_pmos w=20u l=2u
xbias ibias en vco_floor vco_unit icp_up icp_dn iamp vdd vss bias

* The core's floor and unit diodes load the bias outputs
xfdiode vco_floor vco_floor vss vss sg13_lv_nmos w=4u l=1u ng=4
xudiode vco_unit vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2

* CONTROLS THROUGH KIT CELLS
* up and dn drive the pump through the PFD's own output cells. The weight
* bits and en stand for the logic's outputs.
ven en_in 0 {vdd}
vup up_in 0 0
vdn dn_in 0 0
vn0 n0_in 0 0
vn1 n1_in 0 0
vn2 n2_in 0 0
vn3 n3_in 0 0
vn4 n4_in 0 0
xbufen en en_in vdd vss sg13g2_buf_1
xbufup up up_in vdd vss sg13g2_buf_2
xinvup upb up_in vdd vss sg13g2_inv_2
xbufdn dn dn_in vdd vss sg13g2_buf_2
xinvdn dnb dn_in vdd vss sg13g2_inv_2
xbufn0 n0 n0_in vdd vss sg13g2_buf_1
xbufn1 n1 n1_in vdd vss sg13g2_buf_1
xbufn2 n2 n2_in vdd vss sg13g2_buf_1
xbufn3 n3 n3_in vdd vss sg13g2_buf_1
xbufn4 n4 n4_in vdd vss sg13g2_buf_1

* DEVICES UNDER TEST
* Wired as in spice/shale_lock.spice, with vctrl held by a source
xcp up upb dn dnb n0 n1 n2 n3 n4 icp_up icp_dn vctrl dump vdd vss charge_pump
xamp vctrl dump dump iamp vdd vss pump_amp
vhold vctrl 0 0.6
.csparam vdd_level={vdd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* SWEEPS
* pump_bit_on and pump_sweep come from the calling deck. Every sweep writes
* the current from vctrl into vhold, one file per bit and direction, so UP
* is positive and DN negative.
let vstart = pump_sweep[0]
let vstop = pump_sweep[1]
let vstep = pump_sweep[2]
let bit = 0
while bit lt 5
  if pump_bit_on[bit] gt 0
    alter vn0 dc = 0
    alter vn1 dc = 0
    alter vn2 dc = 0
    alter vn3 dc = 0
    alter vn4 dc = 0
    alter vn$&bit dc = $&vdd_level
    foreach direction up dn
      alter vup dc = 0
      alter vdn dc = 0
      alter v$direction dc = $&vdd_level
      dc vhold $&vstart $&vstop $&vstep
      let current = i(vhold)
      wrdata pump_{$direction}_{$&bit}.dat current
    end
  end
  let bit = bit + 1
end
.endc
.end
