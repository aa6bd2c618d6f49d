# Lowest band too fast on ff at low supply

With a floor reference of 4.2 uA, band 0 at vctrl 0.35 V read 87.71 MHz at
the crossing ff, 1.08 V, 85 C, bcs, against the specification's 80 MHz
(doc/long_runs.md). The sign-off corners passed, with 75.5 MHz at typical
and fast.

Two effects add up at that crossing:
- A starved ring runs at about its current over its load times its swing.
  The floor current is a ratio of the bias input and hardly moves, but at
  1.08 V the swing is small and the fast, hot devices switch early, so the
  floor alone gave 69.4 MHz with vctrl at 0 V there, against 65.2 MHz at
  typical and 56.2 MHz on the slow corner at the same supply.
- The V-to-I input is near its threshold at 0.35 V. On ff at 85 C it
  already conducts enough to add 18 MHz to band 0, against about 3.6 MHz on
  the slow corner.

The slow corner (ss, 1.08 V, -40 C) also runs at 1.08 V and sets the
tightest band 15 (242.7 MHz at 0.85 V against the 230 MHz margin row). A
floor or V-to-I current that falls with the supply would therefore take
the same share from band 15 at slow as from band 0 at ff, so it cannot
widen the range between the two. A smaller floor can, because it is a
larger share of band 0 than of band 15. Only the floor reference in the
bias block changes, and vco_core keeps its sizes.

## Sizing

We first swept the floor reference (xfloor in bias) in single-point
transients of the same bias, vco_core and output buffer, each reading five
periods after the eighth rising edge with the band and vctrl held:

| Floor reference | Band 0 at 0.35 V, ff 1.08 V 85 C | Band 15 at 0.85 V, slow | Ring at vctrl 0 V, slow |
|---|---|---|---|
| 4.2 uA | 87.73 MHz | 242.7 MHz (vco_bands) | 56.2 MHz (vco_bands) |
| 3.4 uA | 77.09 MHz | 236.7 MHz | |
| 3.2 uA | 74.38 MHz | 235.2 MHz | 45.4 MHz |

Band 15 at slow loses much less than band 0 at ff gains, so we took the
middle of the two, 3.3 uA, which leaves about 5% under 80 MHz at ff and
2.5% over 230 MHz at slow. The sweep only guided the choice, and the
figures below come from vco_bands.

## Fix

The floor reference went from 4.2 to 3.3 uA (xfloor in bias, w = 3.3 um,
four fingers). The floor inside vco_core still copies it 10:4, so the ring
gets 8.25 uA of floor instead of 10.5 uA. This was the only attempt.

vco_bands at 07:32 to 07:48 UTC on 2026-12-25, `signoff sim
signoff/shale_lock.toml vco_bands --corner C --samples 0` and, for the
crossing, `signoff sim sweeps/crossings.toml vco_bands --corner ff_hot_low
--samples 0 -j 1`, two runs at a time:

| Corner | coverage_low_mhz | coverage_high_mhz | overlap_min | step_room_left_mhz | f_vctrl0_mhz | stage_cap_min_ff | CPU |
|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 85 C, bcs | 75.73 (87.71) | 362.8 (372.5) | 0.597 | 9.44 | 57.6 (69.4) | 26.6 | 394 s |
| tt | 64.06 (75.50) | 322.8 (332.0) | 0.615 | 7.37 | 53.9 (65.2) | 27.5 | 376 s |
| slow | 50.19 (59.74) | 236.0 (242.7) | 0.662 | 6.11 | 46.5 (56.2) | 28.8 | 294 s |
| fast | 65.09 (75.47) | 338.8 (349.3) | 0.591 | 7.14 | 50.8 (61.0) | 26.3 | 387 s |

Figures in parentheses are those of the 4.2 uA floor (README and
doc/long_runs.md), run before the ring capacitors were turned with their top
plate on vss, which moved stage_cap_min_ff by less than 1%. Each run took 5
to 7 minutes of wall time. The band step and Kvco do not depend on the floor,
so overlap and step room stay where they were.

The ring now runs at 46.5 MHz with vctrl at 0 V on the slow corner, below
the 50 MHz that the design review gave for the reference watchdog. The
watchdog's 64 cycles then take 1.4 us instead of 1.3 us, and it still
fires.

## Other crossings

vco_bands at the other crossings of sweeps/crossings.toml with the 3.3 uA
floor, `signoff sim sweeps/crossings.toml vco_bands --corner C --samples 0
-j 1` at 07:51 to 08:04 UTC on 2026-12-25, two runs at a time. Every row of
the band bench holds at each of them:

| Crossing | coverage_low_mhz | coverage_high_mhz | overlap_min | step_room_left_mhz | f_vctrl0_mhz | CPU |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C, wcs | 63.15 (74.26) | 273.3 (280.4) | 0.561 | 3.13 | 53.4 | 293 s |
| ff, 1.32 V, -40 C, bcs | 64.97 (75.94) | 348.9 (359.3) | 0.634 | 9.87 | 55.1 | 404 s |
| tt, 1.2 V, 27 C, wcs | 61.88 (73.01) | 311.2 (320.1) | 0.576 | 5.08 | 52.5 | 347 s |
| tt, 1.2 V, 27 C, bcs | 66.48 (78.24) | 335.8 (345.2) | 0.652 | 9.71 | 55.2 | 368 s |
