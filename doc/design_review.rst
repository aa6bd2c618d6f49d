Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification, the plan and the locked limits. The table keeps each finding,
its severity, the fix taken into the design and the test or run that shows the
fix. A run marked *not yet run* belongs to a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Without a fixed VCO current, band 0 is only the NMOS V-to-I, which is
       off near its threshold. The bands then reach about 200 MHz at typical
       and about 177 MHz at fast, so the top of the range is missed.
     - serious
     - A floor current copied from the bias is summed with the V-to-I and the
       DAC in ``vco_core``.
     - ``vco_bands`` rows band_low, band_high, band_overlap at every corner,
       band_overlap_mismatch
   * - 2
     - A search that keeps band k at or below the target leaves vctrl up to a
       whole step above mid-rail, 0.19 V at 1.32 V against 0.14 V of room, so
       some N locks at or above 0.85 V.
     - serious
     - Band k+1 is counted after bit 0 and the nearer count is kept
       (``rtl/calib.sv``). The band step is held under 12.6 MHz.
     - ``pll_lock`` row vctrl_at_lock at every corner (0.558 to 0.650 V,
       doc/long_runs.md); the model rows vctrl_every_n_low,
       vctrl_every_n_high and calibration_draws, run: vctrl 0.450 to
       0.747 V over every N at the three corners, no failure in 200 process
       draws at any corner (.ci/run of ac04dab)
   * - 3
     - CI could not finish in 30 minutes with a planted fault aimed at a
       ``pll_lock`` row.
     - serious
     - Faults aim at short benches only. A ``pll_locked`` sample runs at most
       3 us. A 1 us slice of ``pll_lock`` is timed first.
     - CPU times of the slice and of the whole run, and the wall time of
       ``.ci/run``, in the README
   * - 4
     - With the reference lost while locked, vctrl falls, the ring in band 0
       slows below 1 MHz and a 64-cycle watchdog never fires, so lock stays
       high.
     - serious
     - The floor keeps the ring at about 45 MHz or more with vctrl at 0 V
       (f_vctrl0_mhz of ``vco_bands``, lowest at slow). The VCO-domain watchdog
       resets the sequencer and lock asynchronously, and returning reference
       edges release it.
     - ``tests/test_calib_cosim.py`` (reference stopped while locked);
       logic_bench cases reference_stopped_during_search and
       reference_stopped_while_locked, run: ``logic_bench`` in the .ci/run of ac04dab, 47 cases, failures = 0 (doc/logic_bench.md)
   * - 5
     - A power-up with en already high never resets the logic, which can
       wake in a closed-loop state with lock high.
     - serious
     - en must be low while vdd ramps (datasheet). The sequencer leaves idle
       on the synchronised level of en, unused states go to idle and lock is
       low outside tracking.
     - logic_reset, run: unknown_bits = 0 (.ci/run of ac04dab); logic_bench cases
       power_up_state_0 to 7 and state_0 to 7_while_locked, run: ``logic_bench`` in the .ci/run of ac04dab, 47 cases, failures = 0 (doc/logic_bench.md).
       Their first run failed six of them, fixed in calib
       (doc/failures/calib_state_upsets.md)
   * - 6
     - R = 65 kohm, C1 = 10 pF and C2 = 0.8 pF give only 42 to 47 degrees of
       loop phase margin once the sampling delay is counted.
     - minor
     - C1 = 13 pF and C2 = 0.45 pF in ``spice/loop_filter.spice``.
     - The model bench's loop phase margin, run: 49.9 to 52.1, 54.9 to
       57.1 and 49.8 to 51.4 degrees over every N at tt, slow and fast, with
       half a reference period of sampling delay (.ci/run of ac04dab)
   * - 7
     - C1 as one 10 pF cap_cmim needs 6,667 um2, beyond the 5,625 um2 that
       rule MIM.g allows a device, and no DRC sees a schematic.
     - minor
     - C1 is two cap_cmim of 4,330 um2 each.
     - ``spice/loop_filter.spice``
   * - 8
     - The logic's current was put at 40 uA against about 105 uA, and
       d_cosim draws none of it.
     - minor
     - The budget carries 105 uA for the logic. ``pll_lock`` adds it to the
       simulated current as an estimate (see case S2 below).
     - The flow's power report at 160 MHz on the locked loop's simulated
       activity, run: 253.1 uA, which ``pll_lock`` now adds to idd_ua in
       place of the estimate (.ci/run of ac04dab). With default activity
       and no clock gating it was 376.7 uA
       (doc/failures/logic_power_activity.md)
   * - 9
     - After a re-enable vctrl is not at mid-rail when the first count
       starts, because the divider reached C1 only through R. The divider
       also drew current while powered down.
     - minor
     - Two transmission gates reach both capacitors from a 9 kohm divider that
       is on only while hold and en are high, with 8 reference periods of
       precharge.
     - ``pll_lock`` (first enable, every corner, doc/long_runs.md); logic_bench
       case en_low_while_locked, run: ``logic_bench`` in the .ci/run of
       ac04dab, 47 cases, failures = 0 (doc/logic_bench.md)
   * - 10
     - n sampled on one edge with no synchroniser can read 15 to 16 as 31 or
       0 and lock at the wrong frequency with lock high.
     - minor
     - n must be stable while en is high (datasheet). It is sampled on two
       consecutive reference edges and must agree, then limited to 8 to 20.
     - ``tests/test_calib_cosim.py`` (limits of n); logic_bench cases
       n_change_* and n_0, 7, 21 and 31_limited, run: ``logic_bench`` in the .ci/run of ac04dab, 47 cases, failures = 0 (doc/logic_bench.md)
   * - 11
     - A reference that stops during the search saturates the count, clears
       every bit and leaves a wrong band that is never retried.
     - minor
     - The watchdog of finding 4 and a missing lock 8 windows after the loop
       closes both restart calibration.
     - ``tests/test_calib_cosim.py`` (no lock after 8 windows); logic_bench
       case reference_stopped_during_search, run: ``logic_bench`` in the .ci/run of ac04dab, 47 cases, failures = 0 (doc/logic_bench.md)

Cases from a second reading
---------------------------

Three more cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Lock is lost after it once rose, for example when the supply moves
       from 1.32 V to 1.08 V after lock and vctrl runs to a rail. The
       restart after 8 windows applied only when lock had never risen, so
       the macro stayed in the wrong band until en was toggled.
     - serious
     - In tracking, calibration restarts at the precharge whenever lock has
       been low for 8 consecutive windows, whether or not it rose before.
     - ``tests/test_calib_cosim.py``, test_lock_lost_after_rising_restarts_precharge
       (a fake VCO moves by 6 MHz after lock); logic_bench cases
       vco_step_up_40pct and vco_step_down_30pct, which must restart
       calibration, run: ``logic_bench`` in the .ci/run of ac04dab, 47 cases, failures = 0 (doc/logic_bench.md)
   * - S2
     - idd_ua held only the transistor current, so a macro over 0.6 mA with
       its logic could pass the supply row.
     - serious
     - ``pll_lock`` adds the logic's locked-state current to the simulated
       current before it prints idd_ua. It takes the routed logic's current
       at 160 MHz from the flow's power report, printed apart as
       idd_logic_ua, where it first took the plan's 105 uA estimate.
     - ``pll_lock`` row supply_current, run: 543.2 uA at tt, 290.0 uA of
       transistors and 253.1 uA of logic (.ci/run of ac04dab)
   * - S3
     - Band overlap and the low end of coverage are judged on the schematic
       only, so a drawn DAC with a larger step from code 7 to 8 would pass.
     - serious
     - The project's own ``vco_core`` configuration gets rows for
       coverage_low_mhz (max 80) and overlap_min (min 0.25) on the
       extracted core at every corner, beside the locked band_high row.
     - ``signoff run signoff/vco_core.toml`` on the extracted core, rows
       band_low_extracted and band_overlap_extracted at tt, slow and fast

Whole-loop bench, budgets and bias
----------------------------------

The first whole-loop runs could not finish in CI, so the figure window of
``pll_lock``, the CPU budgets, the bias pin and the VCO margin were revised
and reviewed again. Figures named below come from the runs listed in
doc/long_runs.md and the README.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The whole loop never finished: a 0.8 us slice of ``pll_lock`` took
       232 s, so the run to 15.8 us needed far more than its 20 minutes and
       no lock row had a figure.
     - serious
     - xtrtol 7 with a 100 ps step cap, KLU, a run that ends 0.2 us after
       its window, pump unit groups as kit devices with m, a 90 minute
       time-out.
     - ``pll_lock`` at every corner (2,809 to 3,016 s of CPU, doc/long_runs.md);
       the wall time of ``.ci/run`` in the README
   * - 13
     - With trtol 7 and no cap every closed loop stopped with a step too
       small about 50 ns after closing, at a different node each time.
     - serious
     - Traced with ``pll_locked`` to the step control: the named node
       follows the close line's driver, and a tighter chgtol also runs
       through. No circuit fault was found, so the 100 ps cap stays.
     - doc/failures/closing_stall.md; whole ``pll_lock`` runs at every corner
   * - 14
     - The top band reached only 204.3 MHz at 0.85 V on the slow corner,
       2% over the limit before extraction.
     - serious
     - A larger DAC unit lifts every corner's top band, with the band step
       held inside the vctrl room.
     - ``vco_bands`` figures coverage_high_mhz, band_step_max_mhz and
       step_room_mhz at every corner
   * - 15
     - The static phase offset was 131 ps at typical with no mismatch,
       little room for corners and mismatch.
     - serious
     - A two-stage pump amplifier holds dump within 4.3 mV of vctrl, and the
       UP switches make before they break (doc/failures/phase_offset_temperature.md).
     - ``pll_lock`` row phase_offset at every corner (48.9, 20.3 and 44.1 ps
       at tt, slow and fast, doc/long_runs.md); ``cp_amp_loop`` row
       pump_amplifier_error; phase_offset_mismatch
   * - 16
     - The edge finder had no hysteresis, so a glitch through the level on
       a slow edge counted as an edge.
     - minor
     - Edges need both thresholds, a tenth of the level either side.
     - ``tests/test_measure.py`` (glitch cases, rising and falling)
   * - 17
     - Lock can rise while the loop still settles, so a window at the lock
       edge judges settling.
     - serious
     - The window ends 3 us after lock first rises or 15 us after en.
     - ``pll_lock`` rows lock, phase_offset and vctrl_ripple; the post
       script's tests
   * - 18
     - A 25 minute budget did not fit its own figures.
     - serious
     - 45 minutes a corner as the aim, a 90 minute time-out, whole-loop
       benches first in the configuration.
     - CPU times in the README and doc/long_runs.md
   * - 19
     - A ``pll_locked`` sample stopped 1.5 us after closing read its own
       settling, and a start point from another configuration leaves the
       ring off frequency.
     - serious
     - Each sample finds its own locked vctrl with the loop open, closes
       with the divider's first edge on the reference, and runs until its
       mean phase moves less than 5 ps a window.
     - phase_offset_mismatch in CI
   * - 20
     - A 230 MHz margin covers only a 13% loss after extraction.
     - serious
     - Each ring stage node keeps at least 20 fF of device capacitance,
       printed by ``vco_bands``; the step cap is taken per corner.
     - ``vco_bands`` figures stage_cap_min_ff and step_room_mhz; band_high
       on the extracted core in ``signoff/vco_core.toml``, 228.6 MHz at slow
       (doc/long_runs.md)
   * - 21
     - A fixed run end could cut off a late window, and an end 0.9 us after
       lock cannot see lock fall.
     - minor
     - The window ends at most 15 us after en and the run 0.2 us later. Lock
       must be high at the window's end.
     - ``pll_lock``; ``tests/test_measure.py`` (lock that falls before the
       window's end)
   * - 22
     - With lock never rising, the fallback window judged an open loop.
     - minor
     - No vctrl_v, spo_ps, ripple_mv or idd_ua is printed without a lock
       time.
     - ``tests/test_measure.py`` (records without lock)
   * - 23
     - Merged DAC units save nothing once the core is extracted.
     - minor
     - Only the pump's unit groups are merged.
     - LVS of ``vco_core`` in ``signoff run signoff/vco_core.toml``, which
       matches 16 DAC unit devices of the schematic
   * - 24
     - While en was low the ibias pin sat at about 6 V.
     - serious
     - A standby switch sinks the 10 uA to vss while en is low, and every
       bench's bias source is a kit PMOS mirror on its own supply.
     - ``vco_bands`` figure ibias_standby_v at every corner; the operating
       point of ``pll_lock`` (3.4 mV at tt) and of ``pll_locked`` at slow
   * - 25
     - The static phase offset grew with temperature, 186 ps at fast.
     - serious
     - The cause is charge lost at each pump pulse, not leakage (0.85 nA at
       most, about 5 ps). Fixed as in finding 15.
     - doc/failures/phase_offset_temperature.md; ``pll_lock`` row
       phase_offset at every corner
   * - 26
     - Whole runs cost 61 to 80 minutes, with factoring 27% of the slow run.
     - serious
     - KLU, pump groups as m devices and the run's end after its window.
     - ``pll_lock`` CPU times in the README (factoring 80 to 97 s a run)
   * - 27
     - vctrl ripple of 4.7 to 7.4 mV against the 5 mV stretch row.
     - minor
     - Printed as a stretch row, gates nothing.
     - ``pll_lock`` row vctrl_ripple at every corner
   * - 28
     - CI's 90 minutes did not add up with 14 minute ``vco_bands`` runs.
     - serious
     - ``vco_bands`` loads the core with only the divider cells its clock
       reaches, the circuit faults are aimed at ``cp_amp_loop`` (Miller
       capacitor) and at the model bench, whose draws stop at their first
       failing N, and CI's sum of measured CPU minutes is kept in the README.
     - The README's sum and the wall time of ``.ci/run``
   * - 29
     - A late but legal lock at slow would run past the time-out.
     - serious
     - The time-out is sized from the longest legal run (window ending
       15 us after en) at the slowest rate measured in CI, with the figures
       beside it in the configuration's comment.
     - The ``pll_lock`` runs timed in the README
   * - 30
     - A ``pll_locked`` sample allowed 5 us after closing cannot finish in 20
       minutes.
     - serious
     - At most 3.5 us after closing.
     - phase_offset_mismatch in CI
   * - 31
     - The modulus crossed from the reference domain to fb at nearly zero
       phase, so the first new modulus could be sampled while it changed and
       load 0 or 31, and in steady modulation moduli were taken twice or
       skipped.
     - serious
     - The modulator and its output register run on the falling reference
       edge, more than 30 ns from every fb edge.
     - *not yet run*: the spread-spectrum mode is not built yet
   * - 32
     - The temperature room was computed about 0.6 V, while a lock within
       half a band step of mid-rail may have only 0.05 to 0.1 V to the
       window's edge at the supply ends.
     - serious
     - The drift room is measured as a temperature change at ss and ff at
       both supply ends, for the band that the search picks there, at least
       62.5 C.
     - ``vco_bands`` drift_room_c at tt, slow and fast, row drift_room at
       slow and fast (25 C at slow in the runs of 05:36 UTC on 2026-12-26,
       missed and pending); at the other supply ends, ss at 1.32 V and
       ff at 1.08 V, 125 C in vco_bands at the crossings (run of 08:16 UTC,
       doc/long_runs.md)
   * - 33
     - The V-to-I is not the main cause of the drift. With vctrl at 0 V the
       ring still runs 15% faster at 85 C than at -40 C at slow.
     - serious
     - The ring's drift at fixed current is measured first and sets the
       starving reference's temperature coefficient.
     - ``vco_bands`` ring_drift_pct (+15.4% at slow from -40 to 85 C, same
       runs); the starving reference is *not yet redesigned*
   * - 34
     - The CPU budgets could not be met at 347 to 395 s a simulated
       microsecond, model_agreement took about an hour, and the new benches
       were missing from the sum.
     - serious
     - pll_lock 60 and model_agreement 55 minutes, with the levers tried one
       at a time and each recorded (doc/failures/pll_lock_cpu_time.md), every
       bench in the README's sum, and both configurations started together.
     - The README's CPU table and the wall time of ``.ci/run``; none of
       the three levers kept, and model_agreement outside ``.ci/run`` because
       signoff starts it after every other bench (``signoff/pending``)
   * - 35
     - A fixed-modulus transistor target of 0.02% over 16 periods is
       unreachable in the spread-spectrum mode.
     - serious
     - Each window's VCO count is judged against the moduli issued for it,
       within 2 cycles.
     - *not yet run*, as row 31
   * - 36
     - The down-spread's modulus range and the pump text were stated wrongly.
     - minor
     - Both texts corrected in the plan.
     - *not yet run*, as row 31
   * - 37
     - A peak reduction of 7 dB holds only for N of 12 or more.
     - minor
     - The target is at N = 16, with a table over N.
     - *not yet run*, as row 31
   * - 38
     - A supply-step bench built on ``pll_locked`` has no lock flag.
     - minor
     - The whole-loop step runs with its logic as a make target, and CI holds
       the supply sensitivity figure.
     - ``vco_bands`` supply_mhz_per_v and row supply_sensitivity in CI
       (missed and pending); the whole-loop step is *not yet run*
   * - 39
     - A drift bench needs two temperatures in one run and must find the
       search's band itself.
     - minor
     - The way of changing temperature is shown to move the models first, and
       the band is found by the search rule in the same run.
     - ``make temperature_step`` (doc/long_runs.md), the probe diode that
       every drift run of ``vco_bands`` writes, and the search rule in
       ``shale_lock/measure.py`` with its tests
   * - 40
     - A tolerance of +/-3 cycles on each window passes a steady frequency
       error of up to 2.3% at N = 16.
     - minor
     - A running sum of count less moduli drops lock when it leaves +/-3.
     - *not yet run*, as row 31
   * - 41
     - Window gating and a prescaled watchdog alone reach about 150 uA of
       logic, not 85.
     - minor
     - Target at most 150 uA, aiming at 100, with the power method checked
       against ngspice on one flop.
     - *not yet run*: the logic's current still comes from the flow's
       report alone
   * - 42
     - The pump amplifier's target was a DC figure, while a one-sided pulse
       carries about 140 fC onto the dump node.
     - minor
     - The dump excursion under one-sided pulses is a figure of
       ``cp_amp_loop``, and the amplifier's current is budgeted for its
       output stage.
     - *not yet run*: the pump amplifier's output stage is not redesigned yet
   * - 43
     - After a watchdog restart or a mode stop while the divider is reset,
       n_div stays at a modulated value.
     - minor
     - div_rst_n returns the modulus to N.
     - *not yet run*, as row 31
   * - 44
     - A spread fitted per DAC bit from eight samples is known only to within
       0.7 to 1.8 times its value.
     - minor
     - One unit spread is fitted across every bit and scaled by 1/sqrt(2^k).
     - *not yet run*: the model's draws still scale each band step
