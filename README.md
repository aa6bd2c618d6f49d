# Shale-lock

Shale-lock is a charge-pump PLL macro for IHP SG13G2 at 1.2 V. It multiplies a
10 MHz reference by N = 8 to 20 and drives 80 to 200 MHz into 200 fF. At every
enable a 4-bit search in logic picks the VCO band, so nothing is trimmed or
stored, and the loop then locks within 15 us. Every device is sg13_lv, and the
circuit is hand-written SPICE with the calibration logic in SystemVerilog,
which runs inside the ngspice transient through d_cosim and Verilator.

```
                 +------------+       +-------------+ vctrl  +------------------------+    +------------+
ref -- 50 ohm -->| ref_buffer |-> pfd ->| charge_pump |--+---->| vco_core               |--->| out_buffer |--> clk_out
                 +------------+   ^   +-------------+  |     | V-to-I, band DAC, ring |    +------------+
                       |          |     ^   ^ dump     |     +------------------------+       |      |
                       |          |     | pump_amp  loop_filter          ^ band[3:0]         |      |
                       |          |     |           hold_switch          |                   |      |
                       |          +---- divider <--------------------------------------------+      |
                       |                   ^ n_div, div_rst_n            |                          |
                       +-----------> calib (SystemVerilog in d_cosim) <-------- vco clock ----------+
en, n[4:0] ------------------------> calib --> band[3:0], hold, pfd_en, lock
ibias (10 uA) --> bias --> VCO floor and DAC unit, pump units, amplifier bias
```

## Results

Every figure below comes from the schematic (hand-written netlists with
estimated wire loads), from one `signoff run signoff/shale_lock.toml` inside
`.ci/run` on a clean clone of commit 935bf07, started at 14:38 UTC on
2026-12-24 (wall time 3426 s). The decks and blocks of the band and pump
rows are unchanged since. Nothing is extracted yet and the model is not
built. Mismatch rows give the range over their fixed-seed samples at
typical.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| lock_typical, lock_time_typical, lock, lock_time, vctrl_at_lock, phase_offset, supply_current (pll_lock) | see signoff/pending | time-out | time-out | time-out | not measured: CI gives pll_lock 20 minutes (CPU time below) |
| band_low (vco_bands.coverage_low_mhz) | at most 80 MHz | 75.50 | 59.75 | 75.48 | met |
| band_high (vco_bands.coverage_high_mhz) | at least 200 MHz | 278.5 | 204.3 | 289.3 | met |
| band_overlap (vco_bands.overlap_min) | at least 0.25 | 0.719 | 0.754 | 0.687 | met |
| band_overlap_mismatch (8 samples) | at least 0.25 | 0.650 to 0.722 | | | met |
| pump_amplifier_stability (cp_amp_loop.phase_margin_deg) | at least 45 deg | 88.2 | 86.7 | 90.6 | met |
| phase_offset_mismatch (pll_locked.spo_ps, stretch) | at most 300 ps | time-out in CI; 131.17 with no mismatch (signoff sim, doc/long_runs.md) | | | samples not run |

The same vco_bands runs also printed the band step (11.5, 8.5 and 12.5 MHz
at typical, slow and fast, and 11.6 to 14.3 MHz over the mismatch samples)
and Kvco near mid-rail (83, 65 and 84 MHz/V). The step exceeds the plan's
12.6 MHz in five of the eight mismatch samples. That figure is no row of
the specification, but it eats into the vctrl room at lock that the model
rows will judge.

The whole-loop runs beyond CI's time are recorded in doc/long_runs.md. None
of pll_lock has finished yet. A run at typical with a looser time step,
since reverted, went through the band search as planned (94, 183, 139,
162, 150 and again 162 MHz, the k+1 step last) before it stopped with a
step too small at 6.39 us.

The rows of the model, the logic bench, the reset test and the logic flow
have no bench yet and stand in `signoff/pending`.

## Set-up

Two commands set up a fresh machine and run the design. The first builds the
logic library and runs the main bench (pll_lock) at typical through
sweeps/shale_lock_long.toml, which takes hours of one core (see CPU time);
its figures are printed and its log stays in build/runs. The second runs the tests, which is also the
test command that `.ci/run` calls.

```
python3 -m pip install -r requirements.txt && make pll_lock_tt
python3 -m pip install -r requirements.txt && make && python3 -m pytest -q tests
```

`signoff` is a required tool. It runs every bench at every corner and judges
each figure against the specification's limits (`signoff run
signoff/shale_lock.toml`). Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list
(`signoff/pending`), which `.ci/run` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file, the top netlist `shale_lock.spice` and the logic's co-simulation wrapper `calib.spice` |
| rtl/ | `calib.sv` and its d_cosim wrapper |
| benches/ | ngspice decks and their post scripts |
| shale_lock/ | Measurement code and the sizing script with its generated tables |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests and their inputs |
| doc/ | Design review table and design notes |

## Skipped and not yet built

The specification is not yet built in full. Every part and row that is
missing stands in `signoff/pending`, which `.ci/run` prints. In short:

- The real-number model, its two benches, the logic bench, the reset test and
  the OpenROAD flow of the logic are not built, so their rows have no figure.
- The VCO core is not drawn, so nothing is extracted, and the band rows
  judge the schematic. signoff/vco_core.limits.toml is copied from the locked
  limits but no configuration includes it yet.
- The datasheet and the four planted faults are not built.
- The supply current row adds the plan's 105 uA estimate for the logic,
  because the logic runs in d_cosim and draws no current there. The flow's
  power report will replace it.
- The crossings outside CI (ss at 85 C, ff at 1.08 V and 85 C, ff at -40 C,
  typical transistors with wcs and bcs passives) have not been run.
- No own script measures the kit's rules LU.b and the wide-metal spacing.
  signoff's DRC runs the kit's KLayout deck, which holds both rules, and the
  project keeps no second copy of a check that signoff makes.

## CPU time

The whole macro holds 730 kit MOS devices, and ngspice spends about 8 ms in
each Newton iteration evaluating their PSP models. The whole-loop decks
therefore set reltol = 1e-3 for their own runs. ngspice also cuts trtol to
1 in any circuit with XSPICE devices, and restoring 7 made pll_lock stop
with a step too small, so pll_lock keeps trtol 1 (see
doc/failures/pll_lock_cpu_time.md, which also gives the slices under every
setting that was tried).

| Run | Settings | CPU time |
|---|---|---|
| pll_lock, 1.2 us slice (1.0 us after en), tt, session of 05:00 UTC | reltol 1e-4 | 1231 s |
| pll_lock, the same slice, same session | reltol 1e-3, trtol 1 (the deck's) | 525 s |
| pll_lock, the same slice, 13:25 UTC, up to seven runs at once | reltol 1e-3, trtol 1 (the deck's) | 533 s |
| pll_lock, whole 15.8 us run, tt, slow and fast, inside .ci/run of bdf1480 | reltol 1e-3, trtol 1 | over 11,700 s each, not finished when the session ended |
| pll_lock, whole run, tt, signoff sim at 14:04 UTC | reltol 1e-3, xtrtol 7 | stopped with a step too small at 6.39 us after 3000 s |
| pll_locked, 3 us, tt with no mismatch, signoff sim at 14:16 UTC, up to twelve runs at once | reltol 1e-4, trtol 7 (no XSPICE devices) | 3590 s |

All runs are of 2026-12-24. The slice projects to about two hours for the
whole run, and the whole runs went on for longer than that, far beyond the
20 minute budget of the plan. The circuit was not made coarser. CI
therefore gives pll_lock the plan's 20 minutes and pll_locked the same, their rows
stand in signoff/pending as time-outs, and the make targets pll_lock_tt,
pll_lock_corners and pll_locked_samples run them in full through
sweeps/shale_lock_long.toml; doc/long_runs.md records every such run.
