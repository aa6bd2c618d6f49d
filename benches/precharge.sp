Shale-lock precharge of the loop filter from power-down
* The filter, the hold switch and every block that loads vctrl, connected as
* in spice/shale_lock.spice. The logic is left out: hold stays high, the PFD's
* outputs hold the pump off and band and n_div keep their precharge values,
* each through a kit gate. en starts low, so the operating point is the state
* that leakage leaves after a power-down, and then rises through a kit buffer.
.param en_rise = 50n
.csparam settle_window = 1e-3

* SUPPLY
vsup vdd 0 {vdd}

* BIAS, 10 uA from a PMOS mirror on its own supply, as in pll_lock
vbsup bsup 0 {vdd}
iref pref 0 10u
xrefdiode pref pref bsup bsup sg13_lv_pmos w=20u l=2u
xrefsource ibias pref bsup bsup sg13_lv_pmos w=20u l=2u

* LOGIC LEVELS
* n_div at 16 and band 0 as the logic leaves them through precharge
ven en_src 0 pwl(0 0 {en_rise} 0 {en_rise+1n} {vdd})
vhold hold_src 0 {vdd}
vup up_src 0 0
vdn dn_src 0 0
vn0 n0_src 0 0
vn1 n1_src 0 0
vn2 n2_src 0 0
vn3 n3_src 0 0
vn4 n4_src 0 {vdd}
xten en en_src vdd 0 sg13g2_buf_1
xtho hold hold_src vdd 0 sg13g2_buf_1
xtn0 nd0 n0_src vdd 0 sg13g2_buf_1
xtn1 nd1 n1_src vdd 0 sg13g2_buf_1
xtn2 nd2 n2_src vdd 0 sg13g2_buf_1
xtn3 nd3 n3_src vdd 0 sg13g2_buf_1
xtn4 nd4 n4_src vdd 0 sg13g2_buf_1
xtb0 band0 0 vdd 0 sg13g2_buf_1
xtb1 band1 0 vdd 0 sg13g2_buf_1
xtb2 band2 0 vdd 0 sg13g2_buf_1
xtb3 band3 0 vdd 0 sg13g2_buf_1

* PFD OUTPUT STAGES IN RESET
xbu up up_src vdd 0 sg13g2_buf_2
xiu upb up_src vdd 0 sg13g2_inv_2
xbd dn dn_src vdd 0 sg13g2_buf_2
xid dnb dn_src vdd 0 sg13g2_inv_2

* BLOCKS ON VCTRL
xbias ibias en vco_floor vco_unit icp_up icp_dn iamp vdd 0 bias
xvco vctrl band0 band1 band2 band3 en vco_floor vco_unit vco_out vdd 0 vco_core
xcp up upb dn dnb nd0 nd1 nd2 nd3 nd4 icp_up icp_dn vctrl dump vdd 0 charge_pump
xamp vctrl dump dump iamp vdd 0 pump_amp
xlf vctrl vc1 0 loop_filter
xhold hold en vctrl vc1 vdd 0 hold_switch

* WIRE LOAD ESTIMATES, AS IN THE MACRO
cwire_band0 band0 0 5f
cwire_band1 band1 0 5f
cwire_band2 band2 0 5f
cwire_band3 band3 0 5f
cwire_nd0 nd0 0 8f
cwire_nd1 nd1 0 8f
cwire_nd2 nd2 0 8f
cwire_nd3 nd3 0 8f
cwire_nd4 nd4 0 8f
cwire_hold hold 0 5f
cwire_vc1 vc1 0 10f
* The output buffer is left out: with it the operating point at slow fails
* without rshunt, which this deck must not use (below). 10 fF, more than the
* buffer's 1.5 fF input, stands in for it on the ring's output.
cout vco_out 0 10f

* The extracted core needs the pivot threshold that pll_locked uses
* (doc/failures/extracted_operating_point.md). rshunt is left out, because
* 1e12 ohm on vctrl and vc1 would set their power-down level instead of the
* devices' leakage.
.option klu pivrel=0.1

.control
set num_threads=1
set xtrtol=7
save v(vdd) v(en) v(vctrl) v(vc1)
tran 1n 6u 0 1n

* LEVELS
* en's rise is its first sample above vdd/2. The hold level of each node is
* its value at the end of the run, which must have moved by less than a tenth
* of the window over the last 0.5 us.
let half = v(vdd)/2
let last = length(time) - 1
let t_en = vecmin(time + 1*(v(en) le half))
let late = time ge (time[last] - 0.5u)
let vctrl_start_v = v(vctrl)[0]
let vc1_start_v = v(vc1)[0]
let vctrl_hold_v = v(vctrl)[last]
let vc1_hold_v = v(vc1)[last]
let drift = vecmax(abs(v(vctrl) - vctrl_hold_v)*late) + vecmax(abs(v(vc1) - vc1_hold_v)*late)
let vctrl_hold_offset_mv = 1000*(vctrl_hold_v - half[last])
let vc1_hold_offset_mv = 1000*(vc1_hold_v - half[last])
echo "vctrl $&vctrl_start_v V and vc1 $&vc1_start_v V at power-down, en high at $&t_en s"
echo "vctrl_hold_offset_mv = $&vctrl_hold_offset_mv"
echo "vc1_hold_offset_mv = $&vc1_hold_offset_mv"

* SETTLING
* Each settling time runs from en to the first sample after the node's last
* one outside the window, so no figure rests on a measure that may fail.
let vctrl_out = abs(v(vctrl) - vctrl_hold_v) gt settle_window
let vc1_out = abs(v(vc1) - vc1_hold_v) gt settle_window
let vctrl_settle_ns = 1e9*(vecmin(time + 1*(time le vecmax(time*vctrl_out))) - t_en)
let vc1_settle_ns = 1e9*(vecmin(time + 1*(time le vecmax(time*vc1_out))) - t_en)
let settle_ns = vctrl_settle_ns + (vc1_settle_ns - vctrl_settle_ns)*(vc1_settle_ns gt vctrl_settle_ns)
if drift gt 0.1*settle_window
  echo "error: vctrl or vc1 moved by $&drift V in the last 0.5 us, so the run ended before the hold level"
else
  if vecmax(time*(vctrl_out + vc1_out)) lt t_en
    echo "error: vctrl and vc1 within the window of their hold levels before en rose"
  else
    echo "vctrl_settle_ns = $&vctrl_settle_ns"
    echo "vc1_settle_ns = $&vc1_settle_ns"
    echo "settle_ns = $&settle_ns"
  end
end

* The same against vdd/2 itself, which an offset hold level never reaches
let mid_out = (abs(v(vctrl) - half) gt settle_window) + (abs(v(vc1) - half) gt settle_window)
if mid_out[last] gt 0
  echo "vctrl or vc1 ends outside 1 mV of vdd/2"
else
  let settle_mid_ns = 1e9*(vecmin(time + 1*(time le vecmax(time*mid_out))) - t_en)
  echo "settle_mid_ns = $&settle_mid_ns"
end

* TRACES
wrdata precharge.txt v(en) v(vctrl) v(vc1) v(vdd)
.endc
.end
