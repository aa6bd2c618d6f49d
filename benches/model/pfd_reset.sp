PFD reset pulse for the model, ref and fb rising together with the pump as load

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0
.csparam vdd_level={vdd}

* REFERENCE AND FEEDBACK EDGES
* Both inputs rise together at 8 ns and 18 ns with 1 ns edges, through kit
* buffers. en rises at 2 ns, so the flops start from reset.
ven en_in 0 pwl(0 0 2n 0 3n {vdd})
vref ref_in 0 pulse(0 {vdd} 7.5n 1n 1n 4n 10n)
vfb fb_in 0 pulse(0 {vdd} 7.5n 1n 1n 4n 10n)
xbufen en en_in vdd vss sg13g2_buf_1
xbufref ref ref_in vdd vss sg13g2_buf_1
xbuffb fb fb_in vdd vss sg13g2_buf_1

* DEVICE UNDER TEST
xpfd ref fb en up upb dn dnb vdd vss pfd

* LOAD
* The pump at N = 16 with its bias and amplifier, vctrl held at mid-rail
iref pref 0 10u
xrefdiode pref pref vdd vdd sg13_lv_pmos w=20u l=2u
xrefsource ibias pref vdd vdd sg13_lv_pmos w=20u l=2u
xbias ibias en vco_floor vco_unit icp_up icp_dn iamp vdd vss bias
xfdiode vco_floor vco_floor vss vss sg13_lv_nmos w=4u l=1u ng=4 ; the core's floor diode
xudiode vco_unit vco_unit vss vss sg13_lv_nmos w=2u l=1u ng=2 ; the core's unit diode
vn0 n0_in 0 0
vn1 n1_in 0 0
vn2 n2_in 0 0
vn3 n3_in 0 0
vn4 n4_in 0 {vdd}
xbufn0 n0 n0_in vdd vss sg13g2_buf_1
xbufn1 n1 n1_in vdd vss sg13g2_buf_1
xbufn2 n2 n2_in vdd vss sg13g2_buf_1
xbufn3 n3 n3_in vdd vss sg13g2_buf_1
xbufn4 n4 n4_in vdd vss sg13g2_buf_1
xcp up upb dn dnb n0 n1 n2 n3 n4 icp_up icp_dn vctrl dump vdd vss charge_pump
xamp vctrl dump dump iamp vdd vss pump_amp
vhold vctrl 0 {vdd/2}

* The operating point fails at -40 C without the pivot threshold and shunt
* of the other KLU decks.
.option klu pivrel=0.1 rshunt=1e12

.control
set num_threads=1
save v(up) v(dn)
tran 5p 21n
let vhalf = vdd_level/2

* PULSE WIDTHS AT VDD/2
meas tran up_width_1 trig v(up) val=$&vhalf rise=1 targ v(up) val=$&vhalf fall=1
meas tran up_width_2 trig v(up) val=$&vhalf rise=2 targ v(up) val=$&vhalf fall=2
meas tran dn_width_1 trig v(dn) val=$&vhalf rise=1 targ v(dn) val=$&vhalf fall=1
meas tran dn_width_2 trig v(dn) val=$&vhalf rise=2 targ v(dn) val=$&vhalf fall=2
print up_width_1 up_width_2 dn_width_1 dn_width_2
.endc
.end
