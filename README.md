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
estimated wire loads). Nothing is extracted yet and the model is not built.
The lock rows come from `signoff sim signoff/shale_lock.toml pll_lock
--corner C`, started at 03:44 UTC on 2026-12-25 on the circuits and deck of
911945c (doc/long_runs.md), the band rows from `signoff sim ... vco_bands
--samples 0` at 03:50 to 03:58 UTC on the same circuits, and the pump rows
from `signoff sim ... cp_amp_loop` at 03:08 UTC on the pump of eba0de8.
`.ci/run` on a clean clone of e5d021c (started at 05:29 UTC on
2026-12-25, wall time 3,180 s, SIGNOFF OPEN) ran all of them again and
printed the same figures, with the mismatch samples below.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| lock_typical, lock (pll_lock.period_error_pct) | at most 0.1% | 0.0009 | 0.0015 | 0.0010 | met |
| lock_time_typical, lock_time (pll_lock.lock_time_us) | at most 15 us | 8.81 | 8.81 | 7.91 | met |
| vctrl_at_lock (pll_lock.vctrl_v) | 0.35 to 0.85 V | 0.628 | 0.558 | 0.650 | met |
| phase_offset (pll_lock.spo_ps) | at most 200 ps | 48.9 | 20.3 | 44.1 | met |
| supply_current (pll_lock.idd_ua, 105 uA of it the logic's estimate) | at most 600 uA | 395.2 | | | met |
| vctrl_ripple (pll_lock.ripple_mv, stretch) | at most 5 mV | 4.37 | 5.82 | 3.98 | missed at slow |
| band_low (vco_bands.coverage_low_mhz) | at most 80 MHz | 75.50 | 59.74 | 75.47 | met |
| band_high (vco_bands.coverage_high_mhz) | at least 200 MHz | 332.0 | 242.7 | 349.3 | met |
| band_overlap (vco_bands.overlap_min) | at least 0.25 | 0.620 | 0.659 | 0.589 | met |
| pump_amplifier_stability (cp_amp_loop.phase_margin_deg) | at least 45 deg | 72.7 | 77.5 | 67.1 | met |

The project adds rows of its own, which gate CI like the specification's:

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| band_high_margin (coverage_high_mhz on the schematic) | at least 230 MHz | 332.0 | 242.7 | 349.3 |
| band_step_room (2 x 0.14 V x Kvco less the largest step, from the same runs' figures) | at least 0 MHz | 7.15 | 5.63 | 7.17 |
| ring_stage_capacitance (vco_bands.stage_cap_min_ff) | at least 20 fF | 27.7 | 28.8 | 26.4 |
| pump_amplifier_error (cp_amp_loop.dump_error_mv) | at most 10 mV | 3.63 | 2.57 | 4.28 |

The same vco_bands runs print the start-up time from en to the first
clk_out edge (28.7, 37.0 and 21.5 ns) and the bias pin's voltage while en is
low (3.4, 4.0 and 3.4 mV). pll_locked, which closes the loop from
its own locked point without the search, gave spo_ps of 47.5, 29.1 and
39.5 ps with no mismatch at tt, slow and fast (band 4, 7 and 4; signoff sim
at 05:09 UTC for tt and slow and 04:52 UTC for fast on 2026-12-25). In the
same `.ci/run`, band_overlap_mismatch gave 0.555 to 0.613 over its 8 samples
(at least 0.25, met) and phase_offset_mismatch (stretch) 21.9 to 129.2 ps
over its 10 samples (at most 300, met).

## Drawn core

![vco_core layout](doc/vco_core_layout.png)

The VCO core with its band DAC is drawn by `layout/vco_core.py`, a short
gdstk script that places the kit's own PCells (drawn once through KLayout's
Python module) and wires them, and `layout/plot.py` renders the picture
above. `make` writes build/gds/vco_core.gds, which is never committed. The
core measures about 81 um by 35 um (2,871 um2).

- The five ring stages are identical columns. Each holds its starving PMOS,
  its inverter, its NMOS starving device and its stop pull, with the
  stage's 2.5 um MIM capacitor above it on Metal5 and TopMetal1.
- The PMOS starving devices and the summing diode form one row. The diode
  and its NMOS-side copy are each split into halves placed symmetrically
  among the five stage copies, with a dummy at each end, and the NMOS
  starving row repeats this with the NMOS diode.
- The 16 DAC units (the diode and 15 units) sit in one row in the
  common-centroid order 3 2 3 1 3 2 3 D 0 3 2 3 1 3 2 3, with a dummy at
  each end, above the four switches and the floor mirror.
- Substrate and well ties run along every supply rail.

`signoff run signoff/vco_core.toml` runs the kit's DRC, LVS and the
extraction on it, and band_high with the project's rows band_low_extracted
and band_overlap_extracted on the extracted core at every corner. Its band
bench (`benches/vco_core_bands.sp`) drives the core alone from a copy of the
bias block's current chain and loads it with the output buffer's first
stage, because those blocks are not drawn; a test keeps the copied sizes
equal to the blocks'. In `signoff/shale_lock.toml` the core has its layout
key, so vco_bands and the whole-loop benches simulate the extracted core.
The project keeps no own script for the kit's rules LU.b and the wide-metal
spacing, which the kit's KLayout deck run by signoff holds.

## Set-up

Two commands set up a fresh machine and run the design. The first builds the
logic library and runs the main bench (pll_lock) at typical, which takes
about 50 minutes of one core; its figures are printed and its log stays in
build/runs. The second runs the tests, which is also the test command that
`.ci/run` calls.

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
| sweeps/ | Configurations for runs outside CI (the corner crossings) |
| tests/ | pytest tests, their inputs and the planted faults |
| doc/ | Design review table and design notes |

## Skipped and not yet built

The specification is not yet built in full. Every part and row that is
missing stands in `signoff/pending`, which `.ci/run` prints. In short:

- The real-number model, its two benches, the logic bench, the reset test and
  the OpenROAD flow of the logic are not built, so their rows have no figure.
- The VCO core is not drawn, so nothing is extracted, and the band rows
  judge the schematic. signoff/vco_core.limits.toml is copied from the locked
  limits but no configuration includes it yet.
- The datasheet is not built, and three of the four planted faults (the
  model's, the layout's and the logic's) wait for their parts. The circuit
  fault (a Miller capacitor drawn at a tenth of its side) is planted.
- The supply current row adds the plan's 105 uA estimate for the logic,
  because the logic runs in d_cosim and draws no current there. The flow's
  power report will replace it.
- The crossings outside CI (`make -j5 crossings`: ss at 85 C, ff at 1.08 V
  and 85 C, ff at -40 C, typical transistors with wcs and bcs passives) were
  run for cp_amp_loop and vco_bands only (doc/long_runs.md). band_low misses
  at ff, 1.08 V and 85 C (87.7 MHz against 80), which is not mended yet.
- No own script measures the kit's rules LU.b and the wide-metal spacing.
  signoff's DRC runs the kit's KLayout deck, which holds both rules, and the
  project keeps no second copy of a check that signoff makes.

## CPU time

The whole macro holds about 700 kit MOS devices, and ngspice spends over 90%
of a whole-loop run evaluating their PSP models. The whole-loop decks run at
reltol 1e-3 with the KLU solver, restore trtol 7 (ngspice cuts it to 1 in a
circuit with XSPICE devices) and cap the step at 100 ps, without which the
closed loop stops with a step too small (doc/failures/closing_stall.md).
pll_lock ends 0.2 us after its figure window. Earlier settings and their
times are in doc/failures/pll_lock_cpu_time.md and doc/long_runs.md.

| Run | Where | CPU time of one run |
|---|---|---|
| pll_lock, tt, slow, fast | signoff sim at 03:44 UTC on 2026-12-25, seven ngspice runs on 8 cores | 3,016, 2,825 and 2,809 s |
| pll_locked, tt, slow and fast, no mismatch | signoff sim at 05:09 UTC (tt, slow) and 04:52 UTC (fast) on 2026-12-25 | 11, 17 and 12 minutes of wall time on a lightly loaded machine (tt: 650 s of ngspice CPU) |
| vco_bands, tt, slow, fast | signoff sim at 03:50 to 03:58 UTC on 2026-12-25 | 438, 377 and 496 s |
| cp_amp_loop | signoff sim, 2026-12-25 | under 1 minute |

pll_lock takes 47 to 50 minutes a corner against the plan's 45, and
vco_bands 6 to 8 minutes against its 5, because its divider load holds most
of its devices (doc/failures/vco_bands_time_step.md). A pll_locked run takes
11 to 17 minutes on a lightly loaded machine, the slow one longest because
it searches three bands away from the typical one and settles 2.9 us after
closing. Under CI's full load the typical mismatch samples took 12 to 21
minutes, one of them over the plan's 20, so the time-out is 30 minutes. The slow corner's
longest legal run (lock 12.8 us after en, run to 15.4 us) projects to about
58 minutes at its measured rate, inside the 90 minute time-out.

CI's sum at these times, in CPU minutes: pll_lock 3 x 50, pll_locked
about 150 (ten samples and the typical run of about 11 each, slow 17, fast
12), vco_bands 11 x 8, cp_amp_loop and its planted fault 6 x 1, about 400 in
all, or about 50 minutes on 8 cores, with a pll_lock run of about 50
minutes as the longest single run. The
specification's aim of 30 minutes for the whole of CI is out of reach while
the three whole-loop runs are in it. `.ci/run` prints its own wall time at
its end. On a clean clone of e5d021c it took 3,180 s (53 minutes) on 8
cores with an empty HOME, against the specification's 30 minute aim and
CI's limit of 120, and its pll_lock runs took 3,143, 2,947 and 2,977 s of
ngspice analysis time at tt, slow and fast with the machine fully loaded.
