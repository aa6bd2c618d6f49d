Shale-lock loop from its own locked point, N = 16
* The calibration logic is left out: its outputs are held at the values it
* leaves at lock and reach the blocks through kit buffers, as in the macro.
.csparam vddc = {vdd}
.param band_code = 8 ; the search's first band, then each trial's
.param vctrl_start = {vdd/2} ; mid-rail, then each trial's vctrl
.param ref_delay = 10n
.csparam ref_delay_trial = {ref_delay}
.param div_release = 1 ; divider and PFD stay in reset until the closing run sets these
.param pfd_release = 1

* SUPPLY
vsup vdd 0 {vdd}

* REFERENCE, 10 MHz through 50 ohm with 1 ns edges
vref refsrc 0 pulse(0 {vdd} {ref_delay} 1n 1n 49n 100n)
rref refsrc ref 50

* BIAS, 10 uA from a PMOS mirror on its own supply
* The mirror gives the source a real output resistance, output capacitance and
* compliance, so it cannot lift the pin above its supply.
vbsup bsup 0 {vdd}
iref pref 0 10u
xrefdiode pref pref bsup bsup sg13_lv_pmos w=20u l=2u ; 0.5 uA/um stays saturated with 0.45 V across it at 1.08 V
xrefsource ibias pref bsup bsup sg13_lv_pmos w=20u l=2u ; copy of the diode, long for output resistance

* LOGIC LEVELS THROUGH KIT BUFFERS
* en is high in the operating point, so the bias lines start settled, and the
* ring is started by its initial condition below.
ven en_src 0 {vdd}
vdivr div_rst_src 0 pwl(0 0 {div_release} 0 {div_release+20p} {vdd})
vpfde pfd_en_src 0 pwl(0 0 {pfd_release} 0 {pfd_release+20p} {vdd})
vn0 n0_src 0 0
vn1 n1_src 0 0
vn2 n2_src 0 0
vn3 n3_src 0 0
vn4 n4_src 0 {vdd}
vb0 b0_src 0 {vdd*(band_code - 2*floor(band_code/2))}
vb1 b1_src 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
vb2 b2_src 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
vb3 b3_src 0 {vdd*floor(band_code/8)}
vhold hold_src 0 0
xten en en_src vdd 0 sg13g2_buf_1
xtdr div_rst_n div_rst_src vdd 0 sg13g2_buf_1
xtpe pfd_en pfd_en_src vdd 0 sg13g2_buf_1
xtn0 nd0 n0_src vdd 0 sg13g2_buf_1
xtn1 nd1 n1_src vdd 0 sg13g2_buf_1
xtn2 nd2 n2_src vdd 0 sg13g2_buf_1
xtn3 nd3 n3_src vdd 0 sg13g2_buf_1
xtn4 nd4 n4_src vdd 0 sg13g2_buf_1
xtb0 band0 b0_src vdd 0 sg13g2_buf_1
xtb1 band1 b1_src vdd 0 sg13g2_buf_1
xtb2 band2 b2_src vdd 0 sg13g2_buf_1
xtb3 band3 b3_src vdd 0 sg13g2_buf_1
xtho hold hold_src vdd 0 sg13g2_buf_1
xvrx logic_rx logic_clk vdd 0 sg13g2_buf_1
xrrx ref_rx refsq vdd 0 sg13g2_buf_1

* LOOP, CONNECTED AS IN spice/shale_lock.spice
xref ref refsq vdd 0 ref_buffer
xbias ibias en vco_floor vco_unit icp_up icp_dn iamp vdd 0 bias
xvco vctrl band0 band1 band2 band3 en vco_floor vco_unit vco_out vdd 0 vco_core
xout vco_out clk_out div_clk logic_clk vdd 0 out_buffer
xdiv div_clk div_rst_n nd0 nd1 nd2 nd3 nd4 fb vdd 0 divider
xpfd refsq fb pfd_en up upb dn dnb vdd 0 pfd
xcp up upb dn dnb nd0 nd1 nd2 nd3 nd4 icp_up icp_dn vctrl dump vdd 0 charge_pump
xamp vctrl dump dump iamp vdd 0 pump_amp
xlf vctrl vc1 0 loop_filter
xhold hold en vctrl vc1 vdd 0 hold_switch
cload clk_out 0 200f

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
cwire_pfd_en pfd_en 0 5f
cwire_div_rst_n div_rst_n 0 8f
cwire_refsq refsq 0 5f
cwire_logic_clk logic_clk 0 5f
cwire_vc1 vc1 0 10f

* INITIAL STATE
* Both filter capacitors start at the trial vctrl and hold it while the loop
* is open. r1 is held low in the operating point only, so the ring leaves
* its balanced point and oscillates from t = 0.
.ic v(vctrl)={vctrl_start} v(vc1)={vctrl_start} v(xvco.r1)=0

* The extracted core's operating point fails with KLU's default pivot
* threshold, and at the slow corner also without KLU. A pivot threshold of
* 0.1 and 1e12 ohm from every node to ground find it; the shunt draws 0.6 pA
* at mid-rail, a millionth of the pump current
* (doc/failures/extracted_operating_point.md).
.option klu pivrel=0.1 rshunt=1e12

.control
set num_threads=1
setplot const
let half = vddc/2
let target = 160e6
let trial = 0
let trials_most = 24
let vtrial = half
let band = 8
let band_bit = 8
let band_low = 0
let stage = 0
let freq_half = vector(16)*0
let vprevious = 0
let error_previous = 0
let error = 0
let period = 0
let edge_found = 0
let ref_found = 0
let searching = 1

* OPEN-LOOP TRIALS
* Every trial is a fresh run at its own band and vctrl, and the sample keeps
* its mismatch draw across reset. reset also drops the options and saves, so
* both are given again. The band trials time 8 periods and the vctrl trials
* 16. Stage 0 sets each band bit from bit 3 down with
* vctrl at mid-rail and clears it where the VCO runs above 160 MHz, stage 1
* keeps band k or k+1, whichever is nearer 160 MHz (k on a tie), as the
* calibration logic does, and stage 2 moves vctrl by secant steps until the
* VCO is within 20 kHz of 160 MHz. A search pushed against a clamp stops,
* and the loop still closes from it.
while searching > 0
  alterparam band_code = $&band
  alterparam vctrl_start = $&vtrial
  reset
  option reltol=1e-3 vntol=1e-4 abstol=1e-10
  save v(div_clk) v(refsq)
  if stage lt 2
    tran 1n 200n 0 100p
    meas tran edge_first when v(div_clk)=$&half rise=4
    meas tran edge_last when v(div_clk)=$&half rise=12
  else
    tran 1n 240n 0 100p
    meas tran edge_first when v(div_clk)=$&half rise=8
    meas tran edge_last when v(div_clk)=$&half rise=24
  end
  meas tran ref_first when v(refsq)=$&half rise=1
  set run = $curplot
  setplot const
  let period = ({$run}.edge_last - {$run}.edge_first)/(8 + 8*(stage eq 2))
  let edge_found = {$run}.edge_last
  let ref_found = {$run}.ref_first
  let error = 1/period - target
  destroy $run
  let trial = trial + 1
  echo "open-loop trial $&trial in band $&band at $&vtrial V, $&error Hz from 160 MHz"
  if trial ge trials_most
    let searching = 0
  end

  if stage eq 0
    let freq_half[$&band] = 1/period
    if error > 0
      let band = band - band_bit
    end
    let band_bit = floor(band_bit/2)
    if band_bit ge 1
      let band = band + band_bit
      continue
    end
    let band_low = band
    let stage = 1
  else
    if stage eq 1
      let freq_half[$&band] = 1/period
    end
  end

  if stage eq 1
    if band_low eq 15
      let stage = 2
      let band = 15
    else
      if freq_half[band_low] eq 0
        let band = band_low
        continue
      end
      let band_high = band_low + 1
      if freq_half[band_high] eq 0
        let band = band_high
        continue
      end
      let stage = 2
      let band = band_low
      if abs(freq_half[band_high] - target) < abs(freq_half[band_low] - target)
        let band = band_high
      end
    end

    * The kept band's trial at mid-rail is the first point of the vctrl
    * search, and a first step of 50 mV toward 160 MHz gives the slope.
    let vprevious = half
    let error_previous = freq_half[band] - target
    let vtrial = half - 0.05*(error_previous gt 0) + 0.05*(error_previous lt 0)
    continue
  end

  if abs(error) < 20e3
    let searching = 0
  end
  if searching > 0
    let slope = (error - error_previous)/(vtrial - vprevious)
    let step = -0.05*(error gt 0) + 0.05*(error lt 0)
    if slope > 1e6
      let step = -error/slope
    end
    if step > 0.25
      let step = 0.25
    end
    if step < -0.25
      let step = -0.25
    end
    let vprevious = vtrial
    let error_previous = error
    let vtrial = vtrial + step
    if vtrial > 1.1
      let vtrial = 1.1
    end
    if vtrial < 0.3
      let vtrial = 0.3
    end
    if abs(vtrial - vprevious) < 1e-6
      let vtrial = vprevious
      let searching = 0
    end
  end
end
let period_ns = period*1e9
let error_khz = error/1e3
echo "band_code = $&band"
echo "vctrl_open_v = $&vtrial"
echo "open_period_ns = $&period_ns"
echo "open_error_khz = $&error_khz"
echo "open_trials = $&trial"

* FEEDBACK DELAY
* One more trial at the found vctrl releases the divider halfway between its
* 8th and 9th clock edges. Its first output edge then follows the 25th clock
* edge, N + 1 edges later, by the divider's clock-to-output delay.
let probe_release = edge_found - 16*period + period/2
alterparam div_release = $&probe_release
reset
option reltol=1e-3 vntol=1e-4 abstol=1e-10
save v(div_clk) v(fb)
tran 1n 240n 0 100p
meas tran clock_edge when v(div_clk)=$&half rise=25
meas tran feedback_edge when v(fb)=$&half rise=1
set run = $curplot
setplot const
let feedback_delay = {$run}.feedback_edge - {$run}.clock_edge
destroy $run
let feedback_delay_ps = feedback_delay*1e12
echo "feedback_delay_ps = $&feedback_delay_ps"
if feedback_delay < 0 | feedback_delay > period
  echo "error: the divider's first output edge is not the 25th clock edge's"
  quit 1
end

* CLOSING
* The last trial is repeated up to the release, so its edges stand for this
* run's. The divider leaves reset halfway between two VCO edges, and its
* first output edge comes N + 1 edges later, by the delay found above. The
* reference is shifted so that its edge meets that first feedback edge, and
* the PFD leaves reset 50 ns before it, away from both inputs' edges.
let release = edge_found + period/2
let first_feedback = edge_found + 17*period + feedback_delay
let ref_lag = ref_found - ref_delay_trial
let shift = first_feedback - ref_lag
let new_ref_delay = shift - 100n*floor((shift - 5n)/100n)
let closing = first_feedback - 50n
let first_check = closing + 1.6u
let deadline = closing + 3.5u
let tstop = deadline + 1n
alterparam ref_delay = $&new_ref_delay
alterparam div_release = $&release
alterparam pfd_release = $&closing
reset
option reltol=1e-3 vntol=1e-4 abstol=1e-10
save v(refsq) v(fb) v(vctrl) v(pfd_en)

* RUN UNTIL SETTLED, AT MOST 3.5 US AFTER CLOSING
* Windows of 8 reference periods end halfway between reference edges. Once
* a period from 1.6 us after closing, the run stops and finds the rising
* crossings of refsq and fb in the last two windows from the saved points,
* as the post script does. It ends when both windows hold 8 edges of each
* and their mean phase has moved less than 5 ps. The crossings are vector
* sums rather than meas, because a meas that finds no edge voids the run.
stop when time > $&first_check
tran 1n $&tstop 0 100p
let check = 0
let settled = 0
while check < 20
  let window_end = first_check + check*100n
  let window_middle = window_end - 800n
  let window_start = window_end - 1.6u
  let points = length(time)
  let time_before = time[0,points-2]
  let time_after = time[1,points-1]
  let in_previous = (time_before ge window_start) * (time_before lt window_middle)
  let in_last = (time_before ge window_middle) * (time_before lt window_end)

  let wave = v(refsq)
  let before = wave[0,points-2]
  let after = wave[1,points-1]
  let rise = (before lt half) * (after ge half)
  let crossing = time_before + (half - before)*(time_after - time_before)/((after - before)*rise + 1 - rise)
  let ref_previous_edges = mean(rise*in_previous)*(points - 1)
  let ref_last_edges = mean(rise*in_last)*(points - 1)
  let ref_previous_sum = mean(rise*in_previous*crossing)*(points - 1)
  let ref_last_sum = mean(rise*in_last*crossing)*(points - 1)

  let wave = v(fb)
  let before = wave[0,points-2]
  let after = wave[1,points-1]
  let rise = (before lt half) * (after ge half)
  let crossing = time_before + (half - before)*(time_after - time_before)/((after - before)*rise + 1 - rise)
  let fb_previous_edges = mean(rise*in_previous)*(points - 1)
  let fb_last_edges = mean(rise*in_last)*(points - 1)
  let fb_previous_sum = mean(rise*in_previous*crossing)*(points - 1)
  let fb_last_sum = mean(rise*in_last*crossing)*(points - 1)

  let edges_off = abs(ref_previous_edges - 8) + abs(ref_last_edges - 8) + abs(fb_previous_edges - 8) + abs(fb_last_edges - 8)
  let move = ((fb_last_sum - ref_last_sum) - (fb_previous_sum - ref_previous_sum))/8
  let move_ps = move*1e12
  echo "check at $&window_end s: phase moved $&move_ps ps"
  if edges_off < 0.5
    if abs(move) < 5p
      let settled = 1
      break
    end
  end
  let check = check + 1
  if check < 20
    let window_end = first_check + check*100n
    delete all
    stop when time > $&window_end
    resume
  end
end
let closed_us = (window_end - closing)*1e6
echo "settled = $&settled"
echo "closed_loop_us = $&closed_us"

* The run's CPU time and step counts
rusage all
let ref = v(refsq)
let fb = v(fb)
let vctrl = v(vctrl)
let pfd_en = v(pfd_en)
set wr_singlescale
set wr_vecnames
wrdata pll_locked_window.txt ref fb vctrl pfd_en
.endc
.end
