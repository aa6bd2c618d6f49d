# Calibration logic after a state upset

The first run of the logic bench (benches/logic_bench.sv, 13:20 UTC on
2026-12-25) failed 6 of its 47 cases, all of them cases that set the
sequencer's state register to another code:

- Set to precharge, search or tracking in the first reference period after
  the sequencer reset, before n was taken, the logic calibrated at n_div's
  reset value of 8 and raised lock at 80 MHz while n asked for 16. n_valid was
  only looked at in idle.
- Set to idle, sample or search while locked, lock stayed high for one period
  (idle, sample) or for the ten periods of a search step, and search left the
  loop closed. Only precharge and tracking drove lock and loop_closed.
- Set to search while tracking, the search went on from step 5, which a
  search never reaches, and took the extra-step branch with stale counts. The
  loop locked in a band 11 MHz from the target where the nearest was 4.8 MHz.

Fix in rtl/calib.sv:

- any state other than idle and sample returns to idle while n_valid is low,
- idle, sample and search clear lock and loop_closed, and search closes the
  loop only on the edge that enters tracking,
- search with a step beyond the extra step restarts at precharge.

None of these paths is taken in a normal calibration, so the transistor
benches are unchanged. Icarus also refused the sequencer's `state <= n_valid ?
PRECHARGE : SAMPLE` without a cast, and it became two branches. After the fix
the logic bench gave `failures = 0` and the reset test `unknown_bits = 0`
(`signoff sim signoff/shale_lock.toml logic_bench logic_reset --corner tt`,
13:21 UTC), and the 19 cosimulation tests in tests/test_calib_cosim.py passed.
