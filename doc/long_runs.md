# Whole-loop runs outside CI

CI runs pll_lock at every corner and pll_locked over its samples inside
`signoff run`. The runs below were made outside CI, through the make
targets or `signoff sim` with the same configuration, while the circuit or
the bench was changing. Every run is recorded here, failures too, with the
commit of its deck and the machine's load while it ran.

## Runs of 2026-12-24 (trtol 1, fixed run to 15.8 us)

| Target | Commit of the decks | Started (UTC) | Corner | Result | CPU time |
|---|---|---|---|---|---|
| pll_lock inside .ci/run (time-out 240 minutes then) | bdf1480 | 05:54 | tt, slow, fast | still running after about 3.25 hours of CPU each when the machine's session ended; no figure | over 11,700 s each, 8 runs on 8 cores |
| signoff sim pll_lock (xtrtol 7, no step cap, since reverted) | d0521a3 with the xtrtol line of 935bf07 | 14:04 | tt | stopped with a step too small at 6.39 us after the band search (doc/failures/pll_lock_cpu_time.md); no figure | 50 min, with up to 12 runs on 8 cores |
| the same, slow and fast | d0521a3 with the xtrtol line of 935bf07 | 14:34 | slow, fast | killed after 23 minutes of CPU to free the cores for CI; no figure | 23 min each |
| signoff sim pll_locked --samples 0 (no mismatch) | d0521a3 | 14:16 | tt | spo_ps = 131.17, vctrl_v = 0.5545; the ten mismatch samples were not run | 60 min, with up to 12 runs on 8 cores |

## Runs of 2026-12-25 (KLU, xtrtol 7, 100 ps step cap, run ends 0.2 us after the figure window)

pll_lock of 3d811ba, with the standby sink in bias, the pump's unit groups
as kit devices with m and the single-stage pump amplifier, run with
`signoff sim` at 02:40 UTC, three runs at once beside up to five other
ngspice runs on 8 cores. The window ends 3 us after lock first rises.

| Corner | lock_time_us | period_error_pct | vctrl_v | spo_ps | ripple_mv | idd_ua | CPU | Accepted / rejected points |
|---|---|---|---|---|---|---|---|---|
| tt | 8.81 | 0.0032 | 0.559 | 139.7 | 5.99 | 391.2 | 2,937 s | 172,574 / 32,029 |
| slow | 7.91 | 0.0087 | 0.577 | 117.2 | 5.50 | 359.2 | 2,570 s | 149,244 / 27,775 |
| fast | 8.81 | 0.0010 | 0.703 | 190.5 | 7.39 | 456.5 | 3,122 s | 176,331 / 35,130 |

Device evaluation took 93% of each run (2,731 s of load time at tt), and
factoring with KLU 91 s at tt and 80 s at slow.

pll_lock with the two-stage pump amplifier, the UP switch drivers and the
2.8 uA DAC unit (circuits and deck as committed in 911945c), run with
`signoff sim signoff/shale_lock.toml pll_lock --corner C` at 03:44 UTC, three
runs at once beside up to four other ngspice runs on 8 cores.

| Corner | band_code | lock_time_us | period_error_pct | vctrl_v | spo_ps | ripple_mv | idd_ua | CPU | Accepted / rejected points |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 8.81 | 0.0009 | 0.628 | 48.9 | 4.37 | 395.2 | 3,016 s | 175,218 / 34,028 |
| slow | 8 | 8.81 | 0.0015 | 0.558 | 20.3 | 5.82 | 362.1 | 2,825 s | 163,355 / 31,785 |
| fast | 4 | 7.91 | 0.0010 | 0.650 | 44.1 | 3.98 | 462.2 | 2,809 s | 162,634 / 31,941 |

Every lock row is met at every corner, and the static phase offset is under
the plan's 100 ps aim. Each run took 47 to 50 minutes of one core, a little
over the plan's 45. vctrl_ripple (stretch) misses at slow.

## Corner crossings, 2026-12-25

cp_amp_loop and vco_bands of 51e2ad1 at the crossings of sweeps/crossings.toml,
run at 04:46 UTC with `signoff sim sweeps/crossings.toml cp_amp_loop
vco_bands --corner C --samples 0 -j 1`, five at once beside one other
ngspice run. pll_locked, the third bench of `make crossings`, was not run at
the crossings.

| Crossing | coverage_low_mhz | coverage_high_mhz | overlap_min | step room left (MHz) | stage_cap_min_ff | phase_margin_deg | dump_error_mv | vco_bands CPU |
|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C, wcs | 74.26 | 280.4 | 0.564 | 3.33 | 28.7 | 72.2 | 3.99 | 401 s |
| ff, 1.08 V, 85 C, bcs | **87.71** | 372.5 | 0.592 | 9.14 | 26.8 | 66.1 | 4.57 | 526 s |
| ff, 1.32 V, -40 C, bcs | 75.94 | 359.3 | 0.632 | 9.67 | 26.6 | 52.1 | 3.20 | 587 s |
| tt, 1.2 V, 27 C, wcs | 73.01 | 320.1 | 0.587 | 5.21 | 28.7 | 78.2 | 3.63 | 478 s |
| tt, 1.2 V, 27 C, bcs | 78.24 | 345.2 | 0.657 | 9.70 | 26.7 | 66.4 | 3.63 | 542 s |

Every row holds at every crossing but band_low at ff, 1.08 V and 85 C,
where band 0 reads 87.7 MHz at vctrl 0.35 V against the limit of 80 MHz.
A current-starved stage's frequency goes roughly as its current over its
load times its swing, so the same floor and V-to-I currents run faster at
the low supply, and the fast, hot V-to-I already conducts well at 0.35 V.
The floor sets 69.4 MHz there with vctrl at 0 V. The 3.3 uA floor
reference mended it later (doc/failures/band_low_low_supply.md and the
crossings on the extracted core below).

## pll_locked, 2026-12-25

pll_locked finds its own locked point with the loop open, closes from it
and stops once its mean phase moves less than 5 ps a window. Runs with
`signoff sim signoff/shale_lock.toml pll_locked --corner C --samples 0`, no
mismatch, on the circuits of 911945c:

| Started (UTC) | Corner | Band | spo_ps | vctrl_v | Settled after closing | Wall time |
|---|---|---|---|---|---|---|
| 04:52 | fast | 4 | 39.51 | 0.6495 | 2.0 us | 12 min 20 s (739 s of ngspice CPU) |
| 05:09 | tt | 4 | 47.54 | 0.6279 | 1.6 us | about 11 min |
| 05:09 | slow | 7, after a band step from 4 | 29.08 | 0.7095 | 2.9 us | 16 min 52 s |

An earlier slow run of 03:33, held in band 4, found no vctrl for 160 MHz
(142 MHz at 1.1 V), ran the whole 3.5 us and printed no spo_ps
(doc/failures/pll_locked_band.md). The mismatch samples were not run
outside CI.

## Inside .ci/run, 2026-12-25

`.ci/run` on a clean clone of e5d021c, started at 05:29 UTC, empty HOME,
ended SIGNOFF OPEN with 119 tests passed in 3,180 s of wall time. Its
pll_lock figures equal those of the 03:44 UTC runs above, with 3,143, 2,947
and 2,977 s of analysis time at tt, slow and fast on a fully loaded
machine. The ten pll_locked samples at tt gave spo_ps from 21.9 to 129.2 ps,
each in 12 to 21 minutes of wall time, and the eight vco_bands samples an
overlap_min of 0.555 to 0.613.

## pll_locked at the crossings, 2026-12-25

`signoff sim sweeps/crossings.toml pll_locked --corner C --samples 0 -j 1`,
started at 07:16 UTC, five runs at once, on the schematic circuits of
0dc8a8c (floor reference 4.2 uA, DAC unit 2.8 uA, core not yet drawn). Each
settled and printed its figures after 10 to 14 minutes of wall time.

| Crossing | Band | vctrl_v | spo_ps | Settled after closing |
|---|---|---|---|---|
| ss, 1.08 V, 85 C, wcs | 4 | 0.819 | 7.92 | 2.4 us |
| ff, 1.08 V, 85 C, bcs | 4 | 0.387 | 9.63 | 1.6 us |
| ff, 1.32 V, -40 C, bcs | 4 | 0.585 | 26.77 | 1.8 us |
| tt, 1.2 V, 27 C, wcs | 4 | 0.711 | 61.01 | 1.6 us |
| tt, 1.2 V, 27 C, bcs | 4 | 0.552 | 47.14 | 1.6 us |

The circuits changed afterwards (floor, DAC unit, drawn core), so these
figures are not those of the present macro. A second set on the extracted
core, started at 08:54 UTC with `make crossing_ff_hot_low crossing_ss_hot`,
was stopped at 09:12 UTC when the DAC unit changed, before it printed.

## Crossings on the extracted core, 2026-12-25

`make -j3 crossings`, started at 13:06 UTC on the circuits of c6e420c
(floor reference 3.3 uA, DAC unit 3 uA, vco_core extracted; none of the three
benches holds the logic), three crossings at a time beside other runs. Each
crossing ran cp_amp_loop, vco_bands and pll_locked on one core and finished
between 13:29 and 14:02 UTC.

| Crossing | band_low (MHz) | band_high (MHz) | overlap_min | step_room_left (MHz) | f_vctrl0 (MHz) | pump PM (deg) | pll_locked band, vctrl_v, spo_ps |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C, wcs | 62.0 | 273.5 | 0.510 | 1.82 | 52.5 | 72.2 | 5, 0.763 V, 25.9 ps |
| ff, 1.08 V, 85 C, bcs | 76.9 | 377.2 | 0.538 | 7.86 | 58.4 | 66.1 | 4, 0.446 V, 20.5 ps |
| ff, 1.32 V, -40 C, bcs | 66.2 | 369.4 | 0.572 | 7.24 | 56.2 | 52.1 | 5, 0.436 V, 9.9 ps |
| tt, 1.2 V, 27 C, wcs | 62.2 | 320.0 | 0.525 | 4.52 | 52.8 | 78.2 | 5, 0.598 V, 44.8 ps |
| tt, 1.2 V, 27 C, bcs | 66.8 | 344.6 | 0.603 | 8.47 | 55.6 | 66.4 | 5, 0.453 V, not settled |

Every project and specification row that these benches feed held at every
crossing, band_low at ff, 1.08 V and 85 C among them (76.9 MHz against at
most 80, on the extracted core). At tt with bcs passives pll_locked found its
open-loop point (band 5, 0.454 V) and closed the loop, but its mean phase
still moved 14.5 ps between the last two windows at 3.5 us after closing,
against the 5 ps that counts as settled, so it printed no spo_ps. The cause
was not looked into. The crossings are outside CI and no row judges them;
pending row crossing_tt_bcs_settling keeps this one.

## The drawn core, 2026-12-25

`signoff run signoff/vco_core.toml`, one run each, while the core and its
band bench were built:

| Finished (UTC) | Layout and bench | Result |
|---|---|---|
| 07:36 | first layout, band rows on vco_bands with the bias, buffer and divider | DRC, LVS and extraction pass; band rows not measured, because the bench holds blocks that are not drawn |
| 08:09 | benches/vco_core_bands.sp, ideal 4 uA into the bias copy | no figure: the deck did not save v(vdd), so no half-supply level (fixed) |
| 08:21 | first layout | band_high 209.1 MHz at slow, band_low at most 54.7 MHz, overlap_min -0.13 at fast: bands out of order (doc/failures/dac_track_coupling.md) |
| 08:27 | second layout, bias chain copied in full | band_high 228.6 MHz at slow, band_low at most 66.1 MHz, overlap_min at least 0.512; met |
| 08:32 | the same, with the layout fault | SIGNOFF PASS, the fault caught by LVS |
| 09:17 | DAC unit 3 uA | band_high 236.2 MHz at slow, band_low at most 66.1 MHz, overlap_min at least 0.494; SIGNOFF PASS |

vco_bands in `signoff/shale_lock.toml` (bias, buffer and divider from their
schematics, with the core extracted), `signoff sim ... vco_bands --samples
0`, against the schematic runs of 07:32 to 07:42 UTC on the same circuits
(floor 3.3 uA, DAC unit 2.8 uA):

| Corner | coverage_low_mhz, schematic to extracted | coverage_high_mhz, schematic to extracted | stage_cap_min_ff, schematic to extracted |
|---|---|---|---|
| tt (08:28) | 64.06 to 64.43 (+0.6%) | 322.8 to 320.7 (-0.7%) | 27.5 to 30.3 |
| slow (08:52) | 50.19 to 49.00 (-2.4%) | 236.0 to 228.5 (-3.2%) | 28.8 to 31.5 |
| fast (08:28) | 65.09 to 66.09 (+1.5%) | 338.8 to 346.1 (+2.2%) | 26.3 to 29.2 |

The extracted ring nodes carry 5.4 to 11.0 fF of wiring, but the drawn
drains share diffusion, so their junctions are smaller than the schematic's
estimate, and the two nearly cancel. The slow run of 08:28 failed its operating
point and ran again at 08:52 with the node shunt
(doc/failures/extracted_operating_point.md). band_high_margin (at least
230 MHz) then missed at slow, so the DAC unit went from 2.8 to 3 uA. With
it, at 09:13 UTC: coverage_high_mhz 331.8, 236.4 and 359.3 MHz at tt, slow
and fast, coverage_low_mhz 64.4, 49.0 and 66.1 MHz, overlap_min 0.574,
0.626 and 0.485, step_room_left_mhz 5.69, 4.90 and 3.48, and f_vctrl0_mhz
54.2, 45.5 and 51.6 MHz.

Whole-loop runs on the extracted core with the 2.8 uA unit, `signoff sim
signoff/shale_lock.toml pll_locked --corner C --samples 0`, started at 08:28
(tt) and 08:54 UTC (slow, fast):

| Corner | Band | vctrl_v | spo_ps | Settled after closing |
|---|---|---|---|---|
| tt | 4 | 0.750 | 48.71 | 3.0 us |
| slow | 8 | 0.741 | 20.49 | 2.7 us |
| fast | 4 | 0.735 | 52.59 | 1.8 us |

pll_lock at tt, slow and fast on the same circuits started at 08:28 UTC
(slow again at 08:52 after its operating point failed) and was stopped at
09:12 UTC, before any printed, when the DAC unit changed.

## Inside .ci/run with the drawn core, 2026-12-25

`.ci/run` on a clean clone of 93878be, started at 09:23 UTC, empty HOME,
121 tests passed, SIGNOFF OPEN for signoff/shale_lock.toml and SIGNOFF
PASS for signoff/vco_core.toml, in 4,728 s of wall time. Every bench
simulated the extracted core.

| Corner | band_code | lock_time_us | period_error_pct | vctrl_v | spo_ps | ripple_mv | idd_ua | Analysis time |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 9.71 | 0.0028 | 0.522 | 33.90 | 5.11 | 395.0 | 4,535 s |
| slow | 9 | 9.71 | 0.0006 | 0.503 | 19.13 | 6.04 | 365.8 | 4,214 s |
| fast | 4 | 8.81 | 0.0015 | 0.695 | 51.98 | 4.36 | 461.2 | 4,498 s |

The ten pll_locked samples at tt still started in band 4, the band of the
schematic runs. Eight gave spo_ps from 14.2 to 110.0 ps, and samples 6 and
7 (vctrl 0.611 and 0.801 V) had not settled to 5 ps a window 3.5 us after
closing, so they printed no spo_ps and phase_offset_mismatch (stretch)
printed no figure. pll_locked starts in band 5 from 23f4393 on. The eight
vco_bands samples gave overlap_min from 0.429 to 0.600.

`.ci/run` on a clean clone of 23f4393 (pll_locked started in band 5),
started at 10:45 UTC, empty HOME, 121 tests passed, the same verdicts and
pll_lock figures as above, in 4,501 s of wall time. All ten pll_locked
samples settled within 3.5 us and gave spo_ps from 4.7 to 105.8 ps.

## The model bench, 2026-12-25

`signoff sim signoff/shale_lock.toml model --corner C`, one run each, while
the bench was built. The first three band decks drove the core from a copy
of the bias chain; from 14:16 UTC the deck uses the bias block itself, so
its mismatch enters the draws' spread.

| Started (UTC) | Corner | Band deck | vctrl_min_v, vctrl_max_v | lock_time_max_us | calibration_failures | sigma_ring, sigma_step | Loop phase margin, least |
|---|---|---|---|---|---|---|---|
| 13:53 | tt | bias copy | 0.508, 0.686 | 9.71 | 0 of 200 | 0.026, 0.124 | 50.0 deg |
| 14:06 | slow | bias copy | 0.451, 0.600 | 9.71 | 0 of 200 | 0.030, 0.126 | 54.9 deg |
| 14:06 | fast | bias copy | 0.539, 0.744 | 9.71 | 0 of 200 | 0.023, 0.134 | 49.8 deg |
| 14:28 | tt | bias block | 0.509, 0.685 | 9.71 | 0 of 200 | 0.040, 0.115 | 49.9 deg |

The block runs took 502, 474 and 597 s of CPU at tt, slow and fast (the
runs of 13:54 to 14:13 UTC in the bench's development), and the model's
sweep of 201 x 13 calibrations about 2 to 3 minutes more.

The planted fault dac_unit_half (the DAC unit's mirror at half its width)
was run with `signoff sim` on a patched copy of the tree: at tt (14:16 UTC)
calibration_failures was 1 with every other model row met, and at slow
(14:28 UTC) calibration_failures was 199, vctrl_max_v 0.925 V and three of
the thirteen N did not lock within 16 us. An earlier slow run of the same
copy (14:21 UTC) stopped when a band ran slower than the slot the bench had
sized for it; the band deck now runs such a slot again with room for half
the slowest band found.

## model_agreement, 2026-12-25

`make model_agreement` (then through a configuration of its own, since removed), one run, on a copy of
the tree outside the repository so that edits made meanwhile did not reach
it.

| Started (UTC) | Tree | Result |
|---|---|---|
| 14:16 | 6b7ba3e | no figure: the model locked at 8.81 us in band 5 (closing error +3.86%), but the transistor run had no logic, because the path of the d_cosim library in spice/calib.spice kept its $ROOT, which signoff sets in a deck's includes and the command bench did not; ngspice went on without the library and the loop never calibrated (2,876 s of analysis time). The bench now sets $ROOT in the files that the deck includes, and a log line saying that a library failed to load voids the run |
| 15:18 | ac04dab | lock_time_error_pct 9.27% (met, at most 20): the model locked 8.81 us after en in band 5 with a closing error of +3.86%, the transistors 9.71 us after en in band 5, one tracking window later; 3,475 s of pll_lock analysis time, finished at 16:28 UTC beside the `.ci/run` of ac04dab. The bench printed transistor_band = 4, because it divided the trace's band column, which is already a code, by vdd again; the trace reads 5.00 at the lock's rise, and the bench now reads it as written |

## vco_noise, 2026-12-25

`signoff sim signoff/shale_lock.toml vco_noise`, the three corners at once.
The deck first drove the core from a copy of the bias chain, as the drawn
core's own band bench must; in the macro's configuration the bias block is
at hand, and the deck now uses it.

| Started (UTC) | Bias | Period jitter, rms (tt, slow, fast) | From the starving current | From the ring stages |
|---|---|---|---|---|
| 16:21 | chain copy | 13.29, 17.80, 12.43 ps | 12.41, 12.55, 11.82 ps | 4.76, 12.63, 3.85 ps |
| 17:06 | bias block | 12.70, 17.59, 11.98 ps | 11.77, 12.25, 11.34 ps | 4.76, 12.63, 3.85 ps |

## Whole-loop levers, 2026-12-26

pll_lock of the tree at 950adde, with the two-stage n sampling of 1904da0
from the gear runs on, run with `signoff sim` through scratch configurations
that include signoff/shale_lock.toml and change only the integration method
in a copy of benches/pll_lock.sp. Each set of three ran beside up to seven
other ngspice runs on 8 cores. doc/failures/pll_lock_cpu_time.md weighs
them.

| Settings | Started (UTC) | Corner | band_code | lock_time_us | vctrl_v | spo_ps | ripple_mv | idd_ua | Analysis time |
|---|---|---|---|---|---|---|---|---|---|
| trapezoidal | 23:40 (2026-12-25) | tt | 5 | 9.71 | 0.5149 | 21.53 | 4.61 | 547.9 | 2,792 s |
| | | slow | 9 | 8.81 | 0.5003 | 38.69 | 10.46 | 516.9 | 2,490 s |
| | | fast | 4 | 7.91 | 0.6873 | 60.14 | 5.28 | 620.1 | 2,541 s |
| trapezoidal, xmu 0.45 | 00:29 | tt | 5 | 9.71 | 0.5060 | 32.55 | 6.49 | 547.5 | 2,682 s |
| | | slow | 9 | 9.71 | 0.4854 | 90.82 | 9.09 | 517.3 | 2,509 s |
| | | fast | 4 | 7.91 | 0.6796 | 61.84 | 5.85 | 619.9 | 2,391 s |
| gear (the deck as committed) | 00:29 | tt | 5 | 9.71 | 0.5223 | 33.90 | 5.11 | 544.7 | 3,404 s |
| | | slow | 9 | 9.71 | 0.5029 | 19.13 | 6.04 | 515.5 | 3,181 s |
| | | fast | 4 | 8.81 | 0.6946 | 51.98 | 4.36 | 610.8 | 3,407 s |

idd_ua adds the logic's 254.66 uA from the flow of the two-stage n sampling
in every row. The gear runs gave the same figures as the .ci/run of ac04dab
to the printed digits, so the new n sampling leaves the lock untouched.

## pll_locked with the search rule, 2026-12-26

`signoff sim signoff/shale_lock.toml pll_locked --corner tt --samples 0`,
no mismatch, with the band search of b4cbe76:

| Started (UTC) | Settings | Band, open-loop vctrl | Trials | Feedback delay | spo_ps | vctrl_v | Settled after closing | Analysis time |
|---|---|---|---|---|---|---|---|---|
| 23:46 (2026-12-25) | gear | 5, 0.5232 V | 6 | 253 ps | 32.82 | 0.5219 | 3.0 us | 934 s |
| 00:40 | trapezoidal, xmu 0.45 | 5, 0.5049 V | 7 | 279 ps | 54.05 | 0.5053 | 1.6 us | 397 s |

An earlier trapezoidal run without damping (started 00:18) was stopped
after 10 minutes, once the pll_lock runs had shown that method out.

## model_agreement, 2026-12-26

`signoff sim signoff/shale_lock.toml model_agreement --corner tt`, with the
bench then inside the macro's configuration, started at 01:16 UTC, was
stopped 13 minutes in to free the machine for `.ci/run`, after its block
runs (406 s), its model run (lock 8.81 us after en in band 5, closing error
+3.86%) and the start of its transistor run, which loaded the logic and
found its operating point. It printed no figure.

`.ci/run` on a clean clone of cc7f2a9, with model_agreement inside `signoff
run`, started at 01:29 UTC and was stopped at 01:57: signoff had started
pll_lock at the three corners and pll_locked samples 1 to 5, in the order of
the locked rows, so model_agreement would have started about 45 minutes in
(signoff/pending, shale_lock:spec:model_agreement).

`make model_agreement` (sweeps/model_agreement.toml), started at 01:57 UTC
beside the `.ci/run` of f5570e2, ended at 02:54 UTC after 57 minutes:
lock_time_error_pct 9.27% (met, at most 20). The model locked 8.81 us after
en in band 5 with a closing error of +3.86%, the transistors 9.71 us after
en in band 5, one tracking window later. Block runs took 421 s of CPU and
the transistor run 2,941 s of analysis time, beside the eight runs of CI.

## Temperature inside one run, 2026-12-26

`make temperature_step` (benches/temperature_step.sp at slow, started at
06:01 UTC) shows that `option temp` between two analyses moves the models
without a `reset`, and that `reset` drops it again. An NMOS diode at 1 uA
(1 um by 1 um) read 393.94 mV at -40 C, 323.97 mV after `option temp=85`
and 393.94 mV after `reset`. The current of an rppd resistor at 1.08 V went
from 96.31 to 94.49 uA, and a behavioural source reading `temper` gave -40,
85 and -40 C. vco_bands' drift runs change temperature the same way, and
each of them writes the same diode's voltage, which the post script checks.

## Drift and supply in vco_bands, 2026-12-26

`signoff sim signoff/shale_lock.toml vco_bands --corner tt,slow,fast
--samples 0 -j 3`, started at 05:36 UTC beside up to two other ngspice runs,
on the extracted core as committed with the drift runs. The band table is
the same as in the `.ci/run` of f5570e2 at tt and fast. At slow it moved
within the single-period scatter of doc/failures/vco_bands_time_step.md,
since the deck gained the probe diodes and sources, which change its time
steps (overlap_min 0.6178 against 0.616,
Kvco 61.20 against 61.06 MHz/V, step_room_left_mhz 4.67 against 4.63).

| Corner | Band | vctrl at 160 MHz | Drift room | Toward | Ring on the floor alone | Supply | Drift runs | Band table, drift runs |
|---|---|---|---|---|---|---|---|---|
| tt | 5 | 0.517 V | 67 C | -40 C | +0.75% | -28.2 MHz/V | 8 | 566 s, 314 s |
| slow | 9 | 0.499 V | 25 C | 85 C | +15.4% | +174.5 MHz/V | 6 | 451 s, 294 s |
| fast | 4 | 0.708 V | 125 C | -40 C | +8.9% | -98.6 MHz/V | 12 | 573 s, 420 s |

At slow band 9 spans 151.8 to 180.2 MHz at -40 C and 161.3 to 189.8 MHz at
-2.5 C, so 160 MHz falls below its lowest frequency three steps into the
warming. At fast the band moves by under 2% over the whole cooling and
stays in reach. The clock rises steeply with the supply at slow and falls
with it at tt and fast. drift_room misses at slow and supply_sensitivity at
every corner (signoff/pending). In the run itself the post script stopped
at fast, because the drift run read band 4 at 0.85 V 0.63% above the band
table (173.02 against 171.93 MHz) and the check then allowed 0.5%. The two
reach that point from different steps (a vctrl step against a code step),
so the check now allows 1%, and a drift run that fails its checks no longer
voids the band figures. The fast figures above come from the amended post
script run on that run's folder.

## Inside .ci/run with the drift runs, 2026-12-26

`.ci/run` on a clean clone of fe174ea with an empty HOME, started at 06:02
UTC, ended after 7,904 s with SIGNOFF FAIL for signoff/shale_lock.toml and
SIGNOFF PASS for signoff/vco_core.toml. The failures are time-outs. pll_lock
at tt and fast had not finished after their 105 minutes, and every one of
the ten pll_locked samples after its 30, so the lock rows and the stretch
rows vctrl_ripple and phase_offset_mismatch printed no figure. pll_lock at
slow finished in 6,042 s and gave the same figures as the `.ci/run` of
f5570e2 (lock 9.71 us after en, vctrl_v 0.503 V, spo_ps 19.13). Every other
binding row was met, drift_room and supply_sensitivity missed as pending,
the three planted faults of the configuration were caught (1,329 s), and
the 374 tests passed.

This machine ran the same decks about 1.6 to 1.8 times slower than the one
of the `.ci/run` of f5570e2: pll_lock at slow 6,042 s against 3,637 to
3,827 s, a vco_bands mismatch sample 478 to 561 s against 264 to 360 s, and
the model's block runs 809 to 970 s against 450 to 534 s. A design study
ran two single-threaded ngspice runs beside CI until 07:10 UTC, and CI ran
at nice -5. At that speed CI needs about 140 minutes and pll_lock about 100
minutes a corner, so this run cannot show CI inside its limits. On the
machine of f5570e2's CI the drift runs add about 4 minutes to each of the
three nominal vco_bands runs (the mismatch samples skip them).

| Bench | Runs | Seconds a run |
|---|---|---|
| vco_bands, nominal, with the drift runs | 3 | 815, 690 and 1,035 at tt, slow and fast |
| vco_bands, mismatch samples | 8 | 478 to 561 |
| model | 3 | 902, 809 and 970 |
| pll_lock | 3 | 6,042 at slow; tt and fast timed out at 6,300 |
| pll_locked | 10 | every sample timed out at 1,800 |

## Two headroom cells on the extracted core, 2026-12-26

`signoff sim signoff/shale_lock.toml vco_bands --corner tt,slow,fast
--samples 0 -j 3` on a clone of 54f0139 with
studies/vco_drift/candidate/bias_headroom.spice in place of
spice/bias.spice, started at 07:58 UTC beside the end of that CI. It took
689, 747 and 830 s.

| Corner | Band | vctrl at 160 MHz | Drift room | Supply | band_low | band_step_room | Bias current |
|---|---|---|---|---|---|---|---|
| tt | 5 | 0.521 V | 67 C | -10.3 MHz/V | 71.8 MHz | 5.81 MHz | 37.1 uA |
| slow | 7 | 0.439 V | 100 C | +89.1 MHz/V | 47.5 MHz | **-7.99 MHz** | 36.5 uA |
| fast | 3 | 0.710 V | 125 C | -84.7 MHz/V | **84.6 MHz** | 2.05 MHz | 41.6 uA |

The design meets drift_room at slow and fast, but it misses band_low at
fast (the floor term lifts band 0) and band_step_room at slow (the boost
widens the steps to 24.1 MHz), and supply_sensitivity still misses at slow
and fast. It is not landed.

## Drift and supply at the crossings, 2026-12-26

`signoff sim sweeps/crossings.toml vco_bands --corner
ss_hot,ss_cold_high,ff_hot_low,ff_cold,tt_wcs,tt_bcs --samples 0 -j 6` on
45f3ff4 (the landed bias and core, extracted), started at 08:16 UTC, six
runs at once. cp_amp_loop and pll_locked, the other benches of `make
crossings`, were not run. Every band row held at every crossing, and
band_step_room's least room was 1.86 MHz at ss_hot.

| Crossing | Band | vctrl at 160 MHz | Drift room | Toward | Ring on the floor alone | Supply | Run |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C, wcs | 6 | 0.575 V | 75 C | -40 C | -13.4% | +68.4 MHz/V | 603 s |
| ss, 1.32 V, -40 C, wcs | 6 | 0.673 V | 125 C | 85 C | -0.7% | +34.0 MHz/V | 732 s |
| ff, 1.08 V, 85 C, bcs | 4 | 0.453 V | 125 C | -40 C | +4.1% | -85.6 MHz/V | 721 s |
| ff, 1.32 V, -40 C, bcs | 4 | 0.631 V | 125 C | 85 C | -8.1% | -73.1 MHz/V | 766 s |
| tt, 1.2 V, 27 C, wcs | 5 | 0.596 V | 67 C | -40 C | +0.7% | -27.7 MHz/V | 605 s |
| tt, 1.2 V, 27 C, bcs | 4 | 0.633 V | 67 C | -40 C | +0.8% | -40.5 MHz/V | 641 s |

The drift room is shortest at the slow corner itself (25 C), where the
supply leaves least headroom. The supply sensitivity misses 25 MHz/V at
every crossing.

Two variants of that design, with the headroom cells feeding the floor
alone and the DAC unit back on the fixed reference, ran the same way at
08:33 UTC (the floor at 3.3 uA, and at 2.8 uA):

| Variant | Corner | Band | Drift room | Supply | band_low | Largest step | band_step_room |
|---|---|---|---|---|---|---|---|
| floor 3.3 uA | tt | 5 | 67 C | -19.0 MHz/V | 74.2 MHz | 16.8 MHz | 5.80 MHz |
| floor 3.3 uA | slow | 8 | 50 C | +147.3 MHz/V | 46.9 MHz | 23.0 MHz | **-6.06 MHz** |
| floor 3.3 uA | fast | 4 | 125 C | -83.7 MHz/V | **85.7 MHz** | 20.5 MHz | 3.41 MHz |
| floor 2.8 uA | tt | 5 | 67 C | -24.8 MHz/V | 68.2 MHz | 17.0 MHz | 5.70 MHz |
| floor 2.8 uA | slow | 9 | 25 C | +157.6 MHz/V | 41.6 MHz | 22.1 MHz | **-4.81 MHz** |
| floor 2.8 uA | fast | 4 | 125 C | -89.1 MHz/V | 74.0 MHz | 20.2 MHz | 3.30 MHz |

Neither is landed (doc/failures/vco_drift.md).

## Supply step while locked, 2026-12-26

`make supply_step` (sweeps/supply_step.toml, benches/supply_step.sp) on
890b0bd, started at 10:42 UTC, the three corners at once beside four to
seven other runs: the whole macro with its logic locks from en at N = 16;
1.5 us after lock first rises the macro's supply steps 50 mV down with
10 ns edges, is held there for 1.5 us, steps back up and is held for 1.5 us
more. The bias mirror, the reference and the logic inputs stay on the
nominal supply. A window count is the clock's cycles over 8 reference
periods from lock rising, interpolated between edges (target 128); the
logic's own windows are not read.

| Figure | tt | slow | fast |
|---|---|---|---|
| Lock after en | 9.71 us | 9.71 us | 8.81 us |
| Lock high throughout | yes | **no** (low 1,820 ns) | **no** (low 1,820 ns) |
| Worst single period from the down edge | 6.174 ns (-1.22%) | 5.792 ns (-7.32%) | 6.571 ns (+5.14%) |
| Worst single period before the step | -0.13% | -0.27% | -0.20% |
| Worst window count error from the down edge | 0.22 cycles | 2.45 cycles | 0.98 cycles |
| vctrl before, on the low supply, at the end | 0.5224, 0.5082, 0.5230 V | 0.5028, 0.6641, 0.4872 V | 0.6945, 0.6324, 0.6978 V |
| Analysis time | 5,009 s | 4,719 s | 5,144 s |

Each window's count and mean phase offset (start of the window after en):

| tt | slow | fast |
|---|---|---|
| 10.011 us: 127.992, 7.5 ps | 10.011 us: 127.988, -49.9 ps | 9.111 us: 128.000, 51.5 ps |
| 10.811 us: 128.138, -105.9 ps | 10.811 us: 126.612, 791.4 ps | 9.911 us: 128.707, -745.7 ps |
| 11.611 us: 127.940, -773.0 ps | 11.611 us: 128.231, 9,960.2 ps | 10.711 us: 127.555, -3,232.7 ps |
| 12.411 us: 127.784, -92.9 ps | 12.411 us: 130.455, 1,844.8 ps | 11.511 us: 127.018, 250.1 ps |
| 13.211 us: 128.079, 710.5 ps | 13.211 us: 127.650, -8,134.2 ps | 12.311 us: 128.497, 3,377.5 ps |

The down edge falls in the second window at every corner. At tt the loop
held lock and vctrl moved 14.1 mV, about 23 MHz/V at vco_bands' 81 MHz/V of
Kvco, near the 28.2 MHz/V that vco_bands reads at fixed vctrl. Every window
there stayed within 0.22 cycles of 8N, inside the plan's one cycle, but the
worst single period, 1.22% short at the up edge (12.92 us), is beyond the
0.8% that the plan's 25 MHz/V would allow the clock to move. At slow and
fast two consecutive windows of the logic missed 8N, and lock fell at
12.61 us (slow, on the low supply) and 11.71 us (fast) and stayed low to the
end of the run. vctrl moved +161 mV at slow and -62 mV at fast, about 197
and 105 MHz/V at Kvco of 61 and 84 MHz/V, the sign and about the size of
vco_bands' +174.5 and -98.6 MHz/V. The worst single period came at the up
edge at slow (12.93 us) and 0.4 us after the down edge at fast. The step
therefore fails at slow and fast, as shale_lock:spec:supply_sensitivity
predicts.

The figures above are those that the runs printed. A review then moved the
ends of the vctrl means from the middle of each edge to its start, so that
they no longer take in 5 ns of the edge, and benches/supply_step_post.py
read the same traces again (14:28 UTC): vctrl on the low supply 0.5082,
0.6646 and 0.6322 V, shifts of -14.2, +161.7 and -62.3 mV at tt, slow and
fast; every other figure was unchanged. doc/datasheet.md keeps the runs'
own figures.

## Crossings again, 2026-12-26

`make -j4 crossings` on 890b0bd (the circuits of c6e420c: no block has
changed since the crossings of 2026-12-25), started at 10:42 UTC beside the
three supply_step runs, each crossing running cp_amp_loop, vco_bands and
pll_locked one after another on one core. make stopped after the first four
crossings because pll_locked at ss_cold_high ran past its 30-minute
time-out, and `make -j2 crossing_tt_wcs crossing_tt_bcs`, started at 11:30
UTC, ran the other two, where pll_locked at tt_wcs also ran past it. Both
decks were then run again by hand, unchanged, with ngspice in a folder of
their own (build/runs/pll_locked_CROSSING_by_hand) and no time-out, and
benches/pll_locked_post.py read their traces.

| Crossing | band_low | band_high | overlap_min | step_room_left | Pump PM, dump error | Drift band, vctrl | Drift room | Supply | pll_locked band, vctrl_v, spo_ps |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C, wcs | 62.0 MHz | 273.4 MHz | 0.513 | 1.86 MHz | 72.2 deg, 4.0 mV | 6, 0.575 V | 75 C | +68.4 MHz/V | 6, 0.570 V, 34.1 ps |
| ss, 1.32 V, -40 C, wcs | 53.0 MHz | 288.0 MHz | 0.554 | 4.13 MHz | 72.9 deg, 2.7 mV | 6, 0.673 V | 125 C | +34.0 MHz/V | time-out; by hand 6, 0.671 V, 29.3 ps |
| ff, 1.08 V, 85 C, bcs | 76.9 MHz | 377.2 MHz | 0.538 | 8.14 MHz | 66.1 deg, 4.6 mV | 4, 0.453 V | 125 C | -85.6 MHz/V | 3, 0.628 V, 50.2 ps |
| ff, 1.32 V, -40 C, bcs | 66.2 MHz | 369.5 MHz | 0.574 | 7.21 MHz | 52.1 deg, 3.2 mV | 4, 0.631 V | 125 C | -73.1 MHz/V | 4, 0.626 V, 40.3 ps |
| tt, 1.2 V, 27 C, wcs | 62.2 MHz | 319.7 MHz | 0.538 | 4.33 MHz | 78.2 deg, 3.6 mV | 5, 0.596 V | 67 C | -27.7 MHz/V | time-out; by hand 5, 0.598 V, 36.6 ps |
| tt, 1.2 V, 27 C, bcs | 66.8 MHz | 344.6 MHz | 0.608 | 8.63 MHz | 66.4 deg, 3.6 mV | 4, 0.633 V | 67 C | -40.5 MHz/V | 4, 0.630 V, 49.4 ps |

Every row that these benches feed held at every crossing but
supply_sensitivity, which missed 25 MHz/V at each, and drift_room held at
every crossing where it is judged (62.5 C, shortest 75 C at ss, 1.08 V,
85 C). The drift and supply figures equal those of vco_bands' run of
08:16 UTC. Each
vco_bands run took 680 to 865 s of wall time, six or seven runs at once.
pll_locked settled at every crossing that finished. At tt with bcs
passives it now settled 2.9 us after closing, in band 4, where the run of
2026-12-25 found band 5 and did not settle; the search rule that pll_locked
gained on 2026-12-26 moved it. At ff, 1.08 V and 85 C, pll_locked's search
picked band 3 and vco_bands' band 4: there 160 MHz lies near the middle
between the two bands' mid-rail frequencies, so the k+1 compare is close to
a tie, and the two benches time the VCO differently (pll_locked over eight
divider periods of a fresh run at mid-rail, vco_bands over a few periods of
clk_out in a slot of one of its runs). pll_locked took
1,151 to 1,776 s of elapsed time where it finished inside signoff; the run
by hand at ss_cold_high took 1,963 s, settling 3.1 us after closing, and the
one at tt_wcs, started at 12:16 UTC beside `.ci/run`, took 2,200 s, settling
3.4 us after closing.

## Inside .ci/run of a231660, 2026-12-26

`.ci/run` on a clean clone of a231660 with an empty HOME, started at 12:17
UTC beside the pll_locked run by hand at tt_wcs for its first 35 minutes,
ended with exit 0 in 7,571 s: SIGNOFF OPEN for the macro (every failure
pending) and SIGNOFF PASS for the drawn core, 412 tests passed, the three
faults caught (25 minutes, after every bench). pll_lock ran 91.1 to 94.6
minutes a corner and gave the figures of the runs before (lock 9.71, 9.71
and 8.81 us, vctrl 0.5223, 0.5029 and 0.6946 V, spo 33.9, 19.1 and 52.0
ps at tt, slow and fast). Samples 1 to 9 of pll_locked ran into their
30-minute time-out, and sample 10 settled at 106.1 ps, so the stretch row
phase_offset_mismatch printed no figure. The machine ran the same decks
about 1.5 times slower than the one of f5570e2's CI.
