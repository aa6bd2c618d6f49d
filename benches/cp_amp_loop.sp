Pump amplifier loop gain with the charge pump as its load
* The loop is opened at the amplifier's inverting input with a large
* inductor, which closes it for the operating point and the DC sweep.

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ven en 0 {vdd}
vbsup bsup 0 {vdd}
iref pref 0 10u
xrefdiode pref pref bsup bsup sg13_lv_pmos w=20u l=2u ; kit PMOS mirror as the bias source, as in pll_lock
xrefsource ibias pref bsup bsup sg13_lv_pmos w=20u l=2u
xbias ibias en vco_floor vco_unit icp_up icp_dn iamp vdd 0 bias
cfloor vco_floor 0 1p
cunit vco_unit 0 1p
rfloor vco_floor 0 100k
runit vco_unit 0 100k

* PUMP AT N = 20, BOTH CURRENTS IN THE DUMP BRANCH
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 {vdd}
vn3 n3 0 0
vn4 n4 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vc vctrl 0 dc 0.6
xcp up upb dn dnb n0 n1 n2 n3 n4 icp_up icp_dn vctrl dump vdd 0 charge_pump

* AMPLIFIER WITH THE LOOP OPENED
xamp vctrl inn dump iamp vdd 0 pump_amp
lbreak dump inn 1g
cinject inn acin 1
vac acin 0 dc 0 ac 1

.control
set num_threads=1

* LOOP GAIN
let pm_worst = 1000
let failed = 0
foreach level 0.35 0.6 0.85
  alter vc dc = $level
  ac dec 20 1k 1g
  let loop = -v(dump)/v(inn)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  * a failed meas keeps the old value, so reset both first
  let fu = -1
  let phase_fu = 1000
  meas ac fu when loop_db=0 fall=1
  meas ac phase_fu find loop_phase at=fu
  if fu lt 0
    let failed = 1
  end
  if phase_fu gt 999
    let failed = 1
  end
  let pm = 180 + phase_fu
  let dc_gain = loop_db[0]
  echo "vctrl $level: unity gain at $&fu Hz, margin $&pm deg, dc loop gain $&dc_gain dB"
  if pm lt pm_worst
    let pm_worst = pm
  end
end
* no figure at all when a level had no unity-gain crossing
if failed = 0
  echo "phase_margin_deg = $&pm_worst"
else
  echo "error: no unity-gain crossing at some vctrl level"
end

* DUMP ERROR
* dump minus vctrl over the whole vctrl range, with the loop closed at DC
dc vc 0.35 0.85 0.01
let dump_error = 1000*abs(v(dump) - v(vctrl))
let dump_error_mv = vecmax(dump_error)
echo "dump_error_mv = $&dump_error_mv"
.endc
.end
