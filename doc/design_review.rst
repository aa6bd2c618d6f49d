Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification, the plan and the locked limits. The table keeps each finding,
its severity, the fix taken into the design and the test or run that shows the
fix. A run marked *not yet run* belongs to a part that is still on the pending
list (``signoff/pending``).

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
     - ``pll_lock`` row vctrl_at_lock (*not yet run in full*, see
       doc/long_runs.md); the model rows vctrl_every_n_low,
       vctrl_every_n_high and calibration_draws (*not yet run*)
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
     - The floor keeps the ring at 50 MHz or more. The VCO-domain watchdog
       resets the sequencer and lock asynchronously, and returning reference
       edges release it.
     - ``tests/test_calib_cosim.py`` (reference stopped while locked);
       logic_bench cases (*not yet run*)
   * - 5
     - A power-up with en already high never resets the logic, which can
       wake in a closed-loop state with lock high.
     - serious
     - en must be low while vdd ramps (datasheet). The sequencer leaves idle
       on the synchronised level of en, unused states go to idle and lock is
       low outside tracking.
     - logic_reset and a logic_bench case from every state encoding
       (*not yet run*)
   * - 6
     - R = 65 kohm, C1 = 10 pF and C2 = 0.8 pF give only 42 to 47 degrees of
       loop phase margin once the sampling delay is counted.
     - minor
     - C1 = 13 pF and C2 = 0.45 pF in ``spice/loop_filter.spice``.
     - The model's loop figures (*not yet run*)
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
     - ``pll_lock`` figure idd_logic_estimate_ua (*not yet run in full*, see
       doc/long_runs.md); the flow's power report (*not yet run*)
   * - 9
     - After a re-enable vctrl is not at mid-rail when the first count
       starts, because the divider reached C1 only through R. The divider
       also drew current while powered down.
     - minor
     - Two transmission gates reach both capacitors from a 9 kohm divider that
       is on only while hold and en are high, with 8 reference periods of
       precharge.
     - ``pll_lock`` (first enable; *not yet run in full*, see
       doc/long_runs.md); a logic_bench case with en toggled after lock
       (*not yet run*)
   * - 10
     - n sampled on one edge with no synchroniser can read 15 to 16 as 31 or
       0 and lock at the wrong frequency with lock high.
     - minor
     - n must be stable while en is high (datasheet). It is sampled on two
       consecutive reference edges and must agree, then limited to 8 to 20.
     - ``tests/test_calib_cosim.py`` (limits of n); a logic_bench case that
       changes n near en (*not yet run*)
   * - 11
     - A reference that stops during the search saturates the count, clears
       every bit and leaves a wrong band that is never retried.
     - minor
     - The watchdog of finding 4 and a missing lock 8 windows after the loop
       closes both restart calibration.
     - ``tests/test_calib_cosim.py`` (no lock after 8 windows); logic_bench
       case (*not yet run*)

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
       (a fake VCO moves by 6 MHz after lock); the same case in the
       logic_bench (*not yet run*)
   * - S2
     - idd_ua held only the transistor current, so a macro over 0.6 mA with
       its logic could pass the supply row.
     - serious
     - ``pll_lock`` adds the logic's locked-state current to the simulated
       current before it prints idd_ua. Until the flow's power report
       exists this is the 105 uA estimate of the plan, printed apart as
       idd_logic_estimate_ua.
     - ``pll_lock`` row supply_current (*not yet run in full*, see
       doc/long_runs.md)
   * - S3
     - Band overlap and the low end of coverage are judged on the schematic
       only, so a drawn DAC with a larger step from code 7 to 8 would pass.
     - serious
     - The project's own ``vco_core`` configuration gets rows for
       coverage_low_mhz (max 80) and overlap_min (min 0.25) on the
       extracted core at every corner, beside the locked band_high row.
     - Not built yet: the core is not drawn (pending list)
