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
below comes from `.ci/run` on a clean clone of f5570e2, started at
01:57 UTC on 2026-12-26 with an empty HOME, which ended SIGNOFF OPEN
for signoff/shale_lock.toml and SIGNOFF PASS for signoff/vco_core.toml in
5,219 s (87 minutes) of wall time on 8 cores. The one exception is
model_agreement's figure, which comes from `make model_agreement` run beside
it (see Model and logic).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| lock_typical, lock (pll_lock.period_error_pct) | at most 0.1% | 0.0028 | 0.0006 | 0.0015 | met |
| lock_time_typical, lock_time (pll_lock.lock_time_us) | at most 15 us | 9.71 | 9.71 | 8.81 | met |
| vctrl_at_lock (pll_lock.vctrl_v) | 0.35 to 0.85 V | 0.522 | 0.503 | 0.695 | met |
| phase_offset (pll_lock.spo_ps) | at most 200 ps | 33.9 | 19.1 | 52.0 | met |
| supply_current (pll_lock.idd_ua: transistors plus the routed logic's 254.7 uA) | at most 600 uA | 544.7 | | | met |
| vctrl_ripple (pll_lock.ripple_mv, stretch) | at most 5 mV | 5.11 | 6.04 | 4.36 | missed at tt and slow |
| band_low (vco_bands.coverage_low_mhz) | at most 80 MHz | 64.4 | 49.0 | 66.1 | met |
| band_high (vco_bands.coverage_high_mhz) | at least 200 MHz | 331.7 | 236.4 | 359.2 | met |
| band_overlap (vco_bands.overlap_min) | at least 0.25 | 0.576 | 0.616 | 0.484 | met |
| pump_amplifier_stability (cp_amp_loop.phase_margin_deg) | at least 45 deg | 72.7 | 77.5 | 67.1 | met |
| vctrl_every_n_low (model.vctrl_min_v) | at least 0.35 V | 0.509 | 0.450 | 0.540 | met |
| vctrl_every_n_high (model.vctrl_max_v) | at most 0.85 V | 0.685 | 0.600 | 0.747 | met |
| lock_time_every_n (model.lock_time_max_us) | at most 15 us | 9.71 | 9.71 | 9.71 | met |
| calibration_draws (model.calibration_failures, of 200 draws) | 0 | 0 | 0 | 0 | met |
| model_agreement (model_agreement.lock_time_error_pct) | at most 20% | 9.27 | | | met in `make model_agreement` beside CI, pending in CI |
| logic_bench (logic_bench.failures) | 0 | 0 | | | met |
| logic_reset (logic_reset.unknown_bits) | 0 | 0 | | | met |
| logic_setup_slack (logic_flow.setup_slack_ns, slow and fast, 5% derate) | at least 0 ns | 0.279 | | | met |
| logic_hold_slack (logic_flow.hold_slack_ns) | at least 0 ns | 0.114 | | | met |
| logic_route (logic_flow.route_violations) | 0 | 0 | | | met |

pll_lock picked band 5, 9 and 4 at tt, slow and fast. Its transistors draw
290.0 uA at tt (260.8 and 356.2 uA at slow and fast), and the routed logic
254.7 uA at 160 MHz on the typical Liberty, from the flow's power report on
the activity of the locked loop. That activity comes from the model around
the routed netlist with the logic bench's linear test table
(tests/cases/logic_bench_params.txt), not with a corner's block figures. The
supply row is judged at tt only; at fast the same sum would read 610.8 uA.
In the same run band_overlap_mismatch gave 0.430 to 0.599 over its 8
samples (at least 0.25, met). phase_offset_mismatch (stretch) gave 22.6 to
106.1 ps over the 8 of its 10 pll_locked samples that settled (at most 300).
Samples 3 and 8 still moved 12.8 and 9.6 ps between their last two windows
3.5 us after closing, so they printed no spo_ps and the stretch row printed
no figure (signoff/pending). Each sample finds its own band by the search
rule, and samples 4 to 6 kept band 4 where the others kept band 5.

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
| band_high_margin (coverage_high_mhz on the extracted core) | at least 230 MHz | 331.7 | 236.4 | 359.2 |
| band_step_room (2 x 0.14 V x Kvco less the largest step, from the same runs' figures) | at least 0 MHz | 5.86 | 4.63 | 3.28 |
| ring_stage_capacitance (vco_bands.stage_cap_min_ff, with wiring) | at least 20 fF | 30.3 | 31.5 | 29.2 |
| pump_amplifier_error (cp_amp_loop.dump_error_mv) | at most 10 mV | 3.63 | 2.57 | 4.28 |

At each nominal corner vco_bands also finds the band that the search rule
picks for 160 MHz (the count at mid-rail against 8N, bit by bit, and the
k+1 step) and the vctrl that gives 160 MHz in it, and runs that point again
with the supply 50 mV either side of the corner's (supply_mhz_per_v). It
then steps the temperature toward the far end of -40 to 85 C in equal steps
of at most 12.5 C, each a run of its own after `option temp`, and stops at
the first step at which the band no longer spans 160 MHz between 0.35 and
0.85 V (drift_room_c). ring_drift_pct is the ring's change on the floor
alone over the whole span. The deck makes these choices in its control
language, and the post script checks each one against its own tested
functions and against a diode's voltage that each run writes. A mismatch
sample, told apart by two equal probe diodes that differ only there, skips
these runs. `make temperature_step` shows on a diode and a resistor that
`option temp` moves the models inside one run (doc/long_runs.md).

Two more project rows judge the drift and supply figures. Their figures
come from the `.ci/run` of fe174ea, started 06:02 UTC on 2026-12-26, and
both rows are pending. Its band figures equal those of f5570e2 at tt and
fast, and at slow they moved within the single-period scatter that
doc/failures/vco_bands_time_step.md describes, since the probe diodes and
sources that the deck gained change its time steps (overlap_min 0.618
against 0.616, Kvco 61.20 against 61.06 MHz/V):

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| drift_room (vco_bands.drift_room_c, slow and fast) | at least 62.5 C | 67 | 25 | 125 |
| supply_sensitivity (vco_bands.supply_mhz_per_v) | at most 25 MHz/V | 28.2 | 174.5 | 98.6 |

That run ended SIGNOFF FAIL on a machine about 1.6 to 1.8 times slower than
the one of f5570e2, because pll_lock at tt and fast and every pll_locked
sample ran past their time-outs (doc/long_runs.md). A design study of the
VCO's drift and supply sensitivity on the schematic (doc/failures/vco_drift.md,
studies/vco_drift) found that the ring's drift at fixed current follows the
supply headroom, and its best bias design meets drift_room on the extracted
core but breaks band_low and band_step_room, so it is not landed.

The same vco_bands runs print the start-up time from en to the first
clk_out edge (31.4, 42.3 and 23.0 ns), the bias pin's voltage
while en is low (3.4, 4.0 and 3.4 mV) and the ring's
frequency with vctrl at 0 V (54.2, 45.5 and 51.6 MHz). Every band
figure comes from benches/vco_bands_post.py, which reads the clk_out trace
and the slot schedule that the deck writes and computes through the tested
functions of shale_lock/measure.py.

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
The specification's own script for the kit's rules LU.b and the wide-metal
spacing is not written, because the kit's KLayout deck that signoff runs
holds both rules and the project keeps no second copy of a sign-off check;
the part stands in signoff/pending.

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
draw scaling the ring, each band step and the UP and DN currents. A draw
stops at its first failing N, since one failure fails it. In the CI run
above:

| Figure | tt | slow | fast |
|---|---|---|---|
| PFD reset width | 0.54 ns | 0.88 ns | 0.39 ns |
| R, C1, C2 | 63.6 k, 13.0 p, 0.458 p | 69.3 k, 14.3 p, 0.502 p | 57.9 k, 11.7 p, 0.413 p |
| Spread of a band, of a band step | 4.0%, 11.5% | 4.8%, 10.9% | 3.5%, 13.7% |
| Loop phase margin and unity-gain frequency over N (half a reference period of delay) | 49.9 to 52.1 deg, 0.94 to 1.07 MHz | 54.9 to 57.1 deg, 0.58 to 0.78 MHz | 49.8 to 51.4 deg, 0.94 to 1.05 MHz |

model_agreement (shale_lock/model_agreement.py) makes the model's block runs
at typical, runs the model at N = 16, and runs pll_lock's own deck, each
ending 0.2 us after lock first rises, and prints lock_time_error_pct, the
difference of the two lock times over the transistors' lock time. It is
ready to run inside `signoff run`, but signoff starts its runs in the order
of the rows, the locked file's first, and model_agreement's row follows the
model's, so its hour of one core would start about 45 minutes into CI and
end it near 100 minutes. Until its row comes first, it runs as `make
model_agreement` and its row stays pending. Its run beside the CI run above
(started 01:57 UTC) gave 9.27%: the model locked 8.81 us after
en and the transistors 9.71 us after en, both in band 5.

The logic bench (benches/logic_bench.sv, doc/logic_bench.md) runs calib
around the model on a linear test table through 60 cases: every N, illegal
N, en toggled and the reference stopped during the search and while locked,
every state encoding at power-up and while locked, n changed on the edges
next to en and between its sampling edges, and VCO steps after lock, two of
which must restart calibration. n passes through two reference-domain
flip-flops, and the sequence goes on only when two consecutive registered
samples agree, so n_div never takes the pins (doc/failures/n_sampling.md).
Icarus gives every flip-flop the same value of n at an edge, so a test
synthesises calib with Yosys and checks that each n pin drives only its
first flip-flop. The reset test (benches/logic_reset.sv) watches every
output bit of four copies of calib with their clocks running, stopped or
unknown and n unknown through reset.

flow/run.sh takes calib through the kit's stock ORFS flow for ihp-sg13g2
with the reference at 10 MHz, the VCO domain at 400 MHz (the fast corner's
top band reaches 359 MHz at 0.85 V), n, en and the synchronisers' first
stages bounded as asynchronous inputs, the count's read as a datapath-only
path, and a 5% derate, timed at the slow and fast Liberty corners.
flow/activity.py simulates the routed netlist with its typical SDF around
the model until lock and dumps two tracking windows, and the power report at
160 MHz reads that activity. The VCO-domain count and watchdog, the search's
step counts and the n sampling registers are clocked through latch gates
only on the edges where they can change (doc/failures/logic_power_activity.md).

Four faults are planted, each a patch in tests/faults that signoff applies
to a copy: a Miller capacitor drawn at a tenth of its side (caught by
pump_amplifier_stability), a DAC unit's drain left open in the layout
(caught by LVS), the DAC unit's bias mirror at half its width (caught by the
model's calibration_draws) and a lock detector that raises lock after one
window (caught by the logic bench).

The datasheet, doc/datasheet.md, is generated by `make datasheet` from a
sign-off run's report.json and spec/table.md, so every verdict and worst
figure in it is signoff's own. The target also runs vco_noise, which no row
uses, and names that run for the period-jitter estimate. The band table and
a lock transient are plotted by shale_lock/plots.py. The committed datasheet
comes from the `.ci/run` of a231660 (started 12:17 UTC on 2026-12-26), with
the crossings' drift figures and the supply step from their make runs of
890b0bd (`make datasheet` names them through CROSSINGS_RUN and STEP_RUN).
Its phase_offset_mismatch is not measured, because 9 of 10 pll_locked
samples ran into their time-out on that machine.

## Set-up

Two commands set up a fresh machine and run the design. The first builds the
logic library, the drawn core's GDS, the model and the routed logic (the
flow takes about 3 minutes) and runs the main bench (pll_lock) at typical,
which took 64 minutes of one core in the CI run above; its figures
are printed and its log stays in build/runs. The second runs the tests,
which is also the test command that `.ci/run` calls.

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
`make pll_lock_corners`, `make pll_locked_samples`, `make -j6 crossings`, `make temperature_step`,
`make precharge`, `make model_agreement` and `make supply_step` (the whole macro through a 50 mV
supply step while locked, at tt, slow and fast on three cores; 79 to 86 minutes a corner beside
other runs on 2026-12-26). `make datasheet` writes
doc/datasheet.md and its plots from the sign-off run in build/signoff.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file, the top netlist `shale_lock.spice` and the logic's co-simulation wrapper `calib.spice` |
| rtl/ | `calib.sv` and its d_cosim wrapper |
| model/ | The real-number model of the analog loop, `pll_analog.sv`, and `pll_loop.sv`, which closes calib around it for the benches and the flow's activity run |
| benches/ | ngspice decks and their post scripts, the model's block decks (benches/model), the model sweep, the logic bench and the reset test |
| flow/ | The ORFS configuration, SDC and scripts of the logic, with its activity testbench |
| layout/ | The drawing script of vco_core and its plot |
| shale_lock/ | Measurement code, the model and agreement benches, the datasheet, plot and CPU-table generators, and the sizing script with its generated tables |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| sweeps/ | Configurations for runs outside CI (the corner crossings, the precharge, the temperature step, model_agreement and the supply step) |
| studies/ | Design studies outside CI, with their scripts and candidate netlists (the VCO's drift and supply sensitivity, doc/failures/vco_drift.md) |
| tests/ | pytest tests, their inputs (tests/cases) and the planted faults |
| doc/ | Datasheet, design review table, design failure notes, long-run records and plots |

## Skipped and not yet built

Every row of the specification is built. What is not met, not run in CI or
not built stands in `signoff/pending`, which `.ci/run` prints. In short:

- model_agreement runs as `make model_agreement`, outside `.ci/run`, because
  signoff would start it last (see Model and logic). Its row is pending with
  that reason and the figure of its run.
- Only the VCO core is drawn. The other blocks are simulated from their
  schematics with estimated wire loads.
- The specification's own script for LU.b and the wide-metal spacing is not
  written, because signoff's DRC runs the kit's deck, which holds both rules.
- The crossings outside CI (`make -j6 crossings`: ss at 85 C and at 1.32 V
  and -40 C, ff at 1.08 V and 85 C, ff at -40 C, typical transistors with
  wcs and bcs passives) ran again on 2026-12-26 (doc/long_runs.md). Every
  row they feed held but supply_sensitivity, which missed 25 MHz/V at each;
  drift_room was 75 C at ss, 1.08 V and 85 C and 125 C at the other ss and
  ff crossings. pll_locked settled at every crossing, at ss at 1.32 V and at
  tt with wcs passives only when run again by hand, because signoff stopped
  both at their 30-minute time-out.
- Plan figures that are not met: the PFD's reset pulse is 0.39 to 0.88 ns
  against the pump switches' 0.2 ns plus margin, the filter's precharge
  settles 2.8 us after en at slow against the 0.8 us it is given and its
  hold level lies 1 to 3 mV below vdd/2 (doc/failures/precharge_slow.md),
  and pll_lock takes longer than its CPU budget.
- The stretch row vctrl_ripple is missed at tt and slow.
- The project rows drift_room (25 C at slow against 62.5) and
  supply_sensitivity (28.2 to 174.5 MHz/V against 25) are missed. The VCO
  and its bias are not yet changed for them. Five designs were tried and
  recorded (doc/failures/vco_drift.md), and none keeps every band row, so
  the drawn core is not redrawn. `make supply_step` (2026-12-26) held lock
  through a 50 mV step at tt, but at slow and fast lock fell and stayed low
  (signoff/pending, supply_step_lock; doc/long_runs.md).

## CPU time

The whole macro holds about 850 kit MOS devices with the core extracted, and
ngspice spends over 90% of a whole-loop run evaluating their PSP models. The
whole-loop decks run gear integration at reltol 1e-3 with the KLU solver,
restore trtol 7 (ngspice cuts it to 1 in a circuit with XSPICE devices) and
cap the step at 100 ps, without which the closed loop stops with a step too
small (doc/failures/closing_stall.md). pll_lock ends 0.2 us after its figure
window, which ends 3 us after lock first rises. The levers tried on these
settings, trapezoidal integration among them, and why each was kept or not,
are in doc/failures/pll_lock_cpu_time.md.

Minutes of one core that each bench and fault took in the CI run above
(the wall time of each single-threaded run, from `python3 -m
shale_lock.cpu_minutes build/signoff/shale_lock`):

| Bench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| cp_amp_loop | 3 | 0.0 | 0.0 |
| logic_bench | 1 | 0.1 | 0.1 |
| logic_flow | 1 | 0.0 | 0.0 |
| logic_reset | 1 | 0.0 | 0.0 |
| model | 3 | 7.5 to 8.9 | 24.7 |
| pll_lock | 3 | 60.7 to 63.8 | 188.0 |
| pll_locked | 10 | 17.5 to 27.5 | 241.6 |
| vco_bands | 11 | 4.4 to 6.0 | 57.1 |
| all benches | 33 | | 511.5 |

The drift runs that vco_bands gained after that run (fe174ea) add to its
three nominal runs only. In the `.ci/run` of fe174ea, on a machine 1.6 to
1.8 times slower, those took 815, 690 and 1,035 s against 478 to 561 s for
a mismatch sample, about 980 s more in all, which is roughly 10 minutes of
one core on the machine of the table above. That is an estimate, not a
measured CI run, and it puts the sum near 521 minutes and CI's wall time
at about 89 minutes there.

The faults run after every bench has finished:

| Fault | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| fault calib_lock_one_window | 1 | 0.1 | 0.1 |
| fault dac_unit_half | 1 | 15.2 | 15.2 |
| fault miller_cap_slip | 1 | 0.0 | 0.0 |
| all faults | 3 | | 15.3 |

signoff/vco_core.toml ran with `-j 1` beside the macro's benches (signoff
still ran two of its band runs at once) and ended in 5 minutes. In all CI spent about 532 minutes
of one core. Set-up, build and tests took 2.6 minutes. The three pll_lock
runs took 61 to 64 minutes (296 s of CPU a microsecond of the window's end
at tt), against the plan's budget of 60, and set the length of the bench
phase, 69 minutes, with the model runs that signoff starts after every
pll_locked and vco_bands run. The model's planted fault then reran the model
bench at three corners, two at a time, for another 15 minutes. pll_locked
took 17.5 to 27.5 minutes a sample against its 15, and vco_bands 4.4 to 6.0
minutes against its 6.

`.ci/run` prints its own wall time at its end: 5,219 s (87 minutes) for
f5570e2 on 8 cores with an empty HOME, against the specification's aim of
30 minutes, the plan's 90 and CI's limit of 120, with `make
model_agreement` running beside it for 57 of those minutes. On the machine of
this checkout the `.ci/run` of a231660 (started 12:17 UTC on 2026-12-26,
empty HOME, with one pll_locked run by hand beside it for its first 35
minutes) ended with exit 0 in 7,571 s (126 minutes), SIGNOFF OPEN for the
macro and PASS for the drawn core, past CI's limit of 120 minutes: the same
decks ran about 1.5 times slower there (pll_lock 91.1 to 94.6 minutes a
corner, vco_bands 7.3 to 15.9, the model 14.8 to 19.2, the model's fault
24.9, 726 minutes of benches in all), and 9 of the 10 pll_locked samples
ran into their 30-minute time-out, so the stretch row phase_offset_mismatch
printed no figure. The aim of 30
minutes is out of reach while three whole-loop runs are in CI, and a machine
of 2 cores could not run CI within its limit.
