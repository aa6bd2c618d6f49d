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

The VCO core is drawn and every transistor run below simulates it extracted
(Magic's netlist with its wiring capacitance), with the other blocks from
their hand-written schematics and their estimated wire loads. Every figure
below comes from `.ci/run` on a clean clone of ac04dab, started at 14:48 UTC
on 2026-12-25 with an empty HOME, which ended SIGNOFF OPEN for
signoff/shale_lock.toml (the one failure, model_agreement, is pending) and
SIGNOFF PASS for signoff/vco_core.toml in 6,814 s of wall time.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| lock_typical, lock (pll_lock.period_error_pct) | at most 0.1% | 0.0028 | 0.0006 | 0.0015 | met |
| lock_time_typical, lock_time (pll_lock.lock_time_us) | at most 15 us | 9.71 | 9.71 | 8.81 | met |
| vctrl_at_lock (pll_lock.vctrl_v) | 0.35 to 0.85 V | 0.522 | 0.503 | 0.695 | met |
| phase_offset (pll_lock.spo_ps) | at most 200 ps | 33.9 | 19.1 | 52.0 | met |
| supply_current (pll_lock.idd_ua: transistors plus the routed logic's 253.1 uA) | at most 600 uA | 543.2 | | | met |
| vctrl_ripple (pll_lock.ripple_mv, stretch) | at most 5 mV | 5.11 | 6.04 | 4.36 | missed at tt and slow |
| band_low (vco_bands.coverage_low_mhz) | at most 80 MHz | 64.4 | 49.0 | 66.1 | met |
| band_high (vco_bands.coverage_high_mhz) | at least 200 MHz | 331.8 | 236.4 | 359.3 | met |
| band_overlap (vco_bands.overlap_min) | at least 0.25 | 0.574 | 0.626 | 0.485 | met |
| pump_amplifier_stability (cp_amp_loop.phase_margin_deg) | at least 45 deg | 72.7 | 77.5 | 67.1 | met |
| vctrl_every_n_low (model.vctrl_min_v) | at least 0.35 V | 0.509 | 0.450 | 0.540 | met |
| vctrl_every_n_high (model.vctrl_max_v) | at most 0.85 V | 0.685 | 0.600 | 0.747 | met |
| lock_time_every_n (model.lock_time_max_us) | at most 15 us | 9.71 | 9.71 | 9.71 | met |
| calibration_draws (model.calibration_failures, of 200 draws) | 0 | 0 | 0 | 0 | met |
| model_agreement (model_agreement.lock_time_error_pct) | at most 20% | 9.27 | | | met in `make model_agreement`, pending outside CI |
| logic_bench (logic_bench.failures) | 0 | 0 | | | met |
| logic_reset (logic_reset.unknown_bits) | 0 | 0 | | | met |
| logic_setup_slack (logic_flow.setup_slack_ns, slow and fast, 5% derate) | at least 0 ns | 0.296 | | | met |
| logic_hold_slack (logic_flow.hold_slack_ns) | at least 0 ns | 0.105 | | | met |
| logic_route (logic_flow.route_violations) | 0 | 0 | | | met |

pll_lock picked band 5, 9 and 4 at tt, slow and fast. Its transistors draw
290.0 uA at tt (260.8 and 356.2 uA at slow and fast), and the routed logic
253.1 uA at 160 MHz on the typical Liberty, from the flow's power report on
the activity of the locked loop. The supply row is judged at tt only; at
fast the same sum would read 609.3 uA. In the same run band_overlap_mismatch
gave 0.429 to 0.600 over its 8 samples (at least 0.25, met) and
phase_offset_mismatch (stretch) 4.7 to 105.8 ps over its 10 pll_locked
samples (at most 300, met), each settled within 3.5 us.

The drawn core's own configuration (signoff/vco_core.toml) judges its
DRC, LVS and these rows on the extracted core alone:

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| band_high (vco_bands.coverage_high_mhz) | at least 200 MHz | 331.2 | 236.2 | 358.8 |
| band_low_extracted (vco_bands.coverage_low_mhz) | at most 80 MHz | 64.4 | 49.0 | 66.1 |
| band_overlap_extracted (vco_bands.overlap_min) | at least 0.25 | 0.576 | 0.628 | 0.494 |

Its band bench is benches/vco_core_bands.sp, named vco_bands there as the
locked row asks.

The project adds rows of its own to signoff/shale_lock.toml, which gate CI
like the specification's:

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| band_high_margin (coverage_high_mhz, now on the extracted core) | at least 230 MHz | 331.8 | 236.4 | 359.3 |
| band_step_room (2 x 0.14 V x Kvco less the largest step, from the same runs' figures) | at least 0 MHz | 5.69 | 4.90 | 3.48 |
| ring_stage_capacitance (vco_bands.stage_cap_min_ff, now with wiring) | at least 20 fF | 30.3 | 31.5 | 29.2 |
| pump_amplifier_error (cp_amp_loop.dump_error_mv) | at most 10 mV | 3.63 | 2.57 | 4.28 |

The same vco_bands runs print the start-up time from en to the first
clk_out edge (31.4, 42.3 and 23.0 ns), the bias pin's voltage while en is
low (3.4, 4.0 and 3.4 mV) and the ring's frequency with vctrl at 0 V (54.2,
45.5 and 51.6 MHz).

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

## Model and logic

model/pll_analog.sv is a real-number model of the analog loop: the VCO
reads its frequency from a band table (16 codes at 7 vctrl points) for each
half period, the PFD resets UP and DN a measured delay after both are high,
the pump sums the UP and DN currents of the weight bits of n_div, the R, C1,
C2 filter is integrated exactly between events, and the divider counts 1 to N
and retimes its match as the transistor divider does. The unchanged
rtl/calib.sv runs around it in Icarus (`make model`).

The command bench `model` (shale_lock/model_bench.py) takes every number the
model uses from block runs made in the same bench run at its corner, through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST (shale_lock/model_blocks.py, decks in
benches/model): the band table of the extracted core driven by the bias
block, the UP and DN currents of each weight bit over vctrl, the PFD's reset
width, R, C1 and C2 fitted to an AC run of the filter, the hold level, and
eight mismatch samples of the band table and pump currents, from which the
draws' spread is taken. The model then calibrates and locks at every N from 8
to 20 for the corner itself and for 200 process draws (seed 20261225), each
draw scaling the ring, each band step and the UP and DN currents. In the CI
run above:

| Figure | tt | slow | fast |
|---|---|---|---|
| Block runs, CPU time | 593 s | 535 s | 634 s |
| PFD reset width | 0.54 ns | 0.88 ns | 0.39 ns |
| R, C1, C2 | 63.6 k, 13.0 p, 0.458 p | 69.3 k, 14.3 p, 0.502 p | 57.9 k, 11.7 p, 0.413 p |
| Spread of a band, of a band step | 4.0%, 11.5% | 4.8%, 10.9% | 3.5%, 13.7% |
| Loop phase margin over N (half a reference period of delay) | 49.9 to 52.1 deg | 54.9 to 57.1 deg | 49.8 to 51.4 deg |
| Unity-gain frequency over N | 0.94 to 1.07 MHz | 0.58 to 0.78 MHz | 0.94 to 1.05 MHz |

`make model_agreement` runs pll_lock's deck and the model at N = 16 at
typical, each ending 0.2 us after lock first rises, and prints
lock_time_error_pct with the model's own closing error beside it. Its run
started at 15:18 UTC gave 9.27%: the model locked 8.81 us after en, one tracking
window before the transistors' 9.71 us, both in band 5, with the model's
band 3.86% above 160 MHz at the hold level. It runs pll_lock's hour of one
core again, so it stays out of `.ci/run` (doc/long_runs.md).

The logic bench (benches/logic_bench.sv, doc/logic_bench.md) runs calib
around the model on a linear test table through 47 cases: every N, illegal
N, en toggled and the reference stopped during the search and while locked,
every state encoding at power-up and while locked, n changed on the edges
next to en, and VCO steps after lock, two of which must restart calibration.
Its first run failed six state-upset cases, which calib now handles
(doc/failures/calib_state_upsets.md). The reset test
(benches/logic_reset.sv) watches every output bit of four copies of calib
with their clocks running, stopped or unknown and n unknown through reset.

flow/run.sh takes calib through the kit's stock ORFS flow for ihp-sg13g2
with the reference at 10 MHz, the VCO domain at 400 MHz (the fast corner's
top band reaches 359 MHz at 0.85 V), the synchronisers' first stages and the
count's read bounded as datapath-only paths, and a 5% derate, timed at the
slow and fast Liberty corners. flow/activity.py simulates the routed netlist
with its typical SDF around the model until lock and dumps two tracking
windows, and the power report at 160 MHz reads that activity. With the
default activity the logic drew 376.7 uA, which would have put the macro
over 600 uA. The upper bits of the VCO-domain count and watchdog and the
search's step counts are now clocked through latch gates only on the edges
where they can change, which brought it to 253.1 uA
(doc/failures/logic_power_activity.md).

Four faults are planted, each a patch in tests/faults that signoff applies
to a copy: a Miller capacitor drawn at a tenth of its side (caught by
pump_amplifier_stability), a DAC unit's drain left open in the layout
(caught by LVS), the DAC unit's bias mirror at half its width (caught by the
model's calibration_draws) and a lock detector that raises lock after one
window (caught by the logic bench).

The datasheet, doc/datasheet.md, is generated by `make datasheet` from a
sign-off run's spec/values.csv, with the band table and a lock transient
plotted by shale_lock/plots.py.

## Set-up

Two commands set up a fresh machine and run the design. The first builds the
logic library, the drawn core's GDS, the model and the routed logic (the
flow takes about 3 minutes) and runs the main bench (pll_lock) at typical,
which took 80 minutes of one core under CI's full load (`.ci/run` of
ac04dab); its figures are printed and its log stays in build/runs. The
second runs the tests, which is also the test command that `.ci/run` calls.

```
python3 -m pip install -r requirements.txt && make pll_lock_tt
python3 -m pip install -r requirements.txt && make && python3 -m pytest -q tests
```

`signoff` is a required tool. It runs every bench at every corner and judges
each figure against the specification's limits (`signoff run
signoff/shale_lock.toml`). Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list
(`signoff/pending`), which `.ci/run` prints.

Longer runs are make targets whose results doc/long_runs.md records:
`make pll_lock_corners`, `make pll_locked_samples`, `make -j5 crossings`
and `make model_agreement`. `make datasheet` writes doc/datasheet.md and its
plots from the sign-off run in build/signoff.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file, the top netlist `shale_lock.spice` and the logic's co-simulation wrapper `calib.spice` |
| rtl/ | `calib.sv` and its d_cosim wrapper |
| model/ | The real-number model of the analog loop, `pll_analog.sv`, and `pll_loop.sv`, which closes calib around it for the benches and the flow's activity run |
| benches/ | ngspice decks and their post scripts, the model's block decks (benches/model), the model sweep, the logic bench and the reset test |
| flow/ | The ORFS configuration, SDC and scripts of the logic, with its activity testbench |
| layout/ | The drawing script of vco_core and its plot |
| shale_lock/ | Measurement code, the model and agreement benches, the datasheet and plot generators, and the sizing script with its generated tables |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| sweeps/ | Configurations for runs outside CI (the corner crossings and the model agreement) |
| tests/ | pytest tests, their inputs (tests/cases) and the planted faults |
| doc/ | Datasheet, design review table, design failure notes, long-run records and plots |

## Skipped and not yet built

Every part and row of the specification is built. What is not met or not
run in CI stands in `signoff/pending`, which `.ci/run` prints. In short:

- model_agreement runs pll_lock's deck once more, about an hour of one core,
  so it runs as `make model_agreement` and stays out of `.ci/run` until
  pll_lock fits its CPU budget. Its row is listed as pending with the figure
  of its last run (doc/long_runs.md).
- Only the VCO core is drawn. The other blocks are simulated from their
  schematics with estimated wire loads.
- The crossings outside CI (`make -j5 crossings`: ss at 85 C, ff at 1.08 V
  and 85 C, ff at -40 C, typical transistors with wcs and bcs passives) ran
  on the extracted core on 2026-12-25 and every row they feed held, band_low
  at ff, 1.08 V and 85 C at 76.9 MHz among them. At tt with bcs passives
  pll_locked did not settle within 3.5 us (doc/long_runs.md).
- Plan figures that are not met: the ring nodes carry 5.4 to 11.0 fF of
  wiring once extracted, more than the plan's 10% of their load; the floor
  holds the ring at 45.5 MHz at slow with vctrl at 0 V, under the plan's
  50 MHz; the PFD's reset pulse is 0.39 to 0.88 ns against the plan's
  200 ps; and pll_lock and vco_bands take longer than their CPU budgets.
- The stretch row vctrl_ripple is missed at tt and slow.
- No own script measures the kit's rules LU.b and the wide-metal spacing.
  signoff's DRC runs the kit's KLayout deck, which holds both rules, and the
  project keeps no second copy of a check that signoff makes.

## CPU time

The whole macro holds about 850 kit MOS devices with the core extracted, and ngspice spends over 90%
of a whole-loop run evaluating their PSP models. The whole-loop decks run at
reltol 1e-3 with the KLU solver, restore trtol 7 (ngspice cuts it to 1 in a
circuit with XSPICE devices) and cap the step at 100 ps, without which the
closed loop stops with a step too small (doc/failures/closing_stall.md).
pll_lock ends 0.2 us after its figure window. Earlier settings and their
times are in doc/failures/pll_lock_cpu_time.md and doc/long_runs.md.

| Run | Where | CPU time of one run |
|---|---|---|
| pll_lock, tt, slow, fast | `.ci/run` of ac04dab at 14:48 UTC on 2026-12-25, eight or nine ngspice runs on 8 cores | 4,780, 4,484 and 4,745 s of analysis time |
| pll_locked, ten mismatch samples at tt | the same `.ci/run` | 911 to 1,497 s of analysis time each |
| vco_bands, tt, slow, fast and 8 samples | the same `.ci/run` | 500 to 672 s |
| model, tt, slow, fast | the same `.ci/run` | block runs 593, 535 and 634 s, and about 2 to 3 minutes for the model's 2,613 calibrations |
| logic flow (make flow) | the same `.ci/run` | 167 s of wall time on 2 threads, before sign-off starts |
| logic_bench, logic_reset, logic_flow | the same `.ci/run` | under 20 s each, the flow being built |
| vco_core configuration (DRC, LVS, extraction, three band runs, the layout fault) | the same `.ci/run` | under 4 minutes of wall time |
| vco_noise (not run by `signoff run`, since no row uses it) | `signoff sim`, 17:06 UTC | about 75 s a corner |
| model_agreement (outside CI) | `make model_agreement` | about 10 minutes of block runs and 3,475 s of pll_lock analysis, ending 0.2 us after lock (started 15:18 UTC, beside the `.ci/run`) |

The extracted core adds about 110 transistors (Magic extracts each finger as
a device) and 240 wiring capacitors, so pll_lock takes 75 to 80 minutes a
corner under CI's full load, against 47 to 52 minutes with the schematic
core and the plan's 45, and inside its 90 minute time-out. vco_bands takes 8
to 11 minutes against its 5, because its divider load holds most of its
devices (doc/failures/vco_bands_time_step.md). The model bench's block runs
take 9 to 11 minutes against their 10, at fast over it.

Signoff runs the planted faults after every bench has finished, so the
model's fault adds to the longest bench: its three model runs took 22
minutes, because with the slipped DAC most of the 2,613 calibrations run to
the sweep's 16 us limit without lock. With the whole-loop runs at 75 to 80
minutes, CI now ends only a few minutes inside its limit. Stopping a
failing draw at its first failing N, and running the vco_core configuration
beside the macro's, are the next savings; neither is made yet. `.ci/run` prints its own wall time at its end: 6,814 s (114 minutes) for ac04dab on
8 cores with an empty HOME, with one more ngspice run of the model agreement
beside it for most of its time, against the specification's 30 minute aim,
the plan's 90 and CI's limit of 120.
