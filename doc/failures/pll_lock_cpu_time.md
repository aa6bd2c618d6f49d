# Whole-loop runs beyond their CPU budget

The first plan gave the pll_lock run 20 minutes of one core. The macro on
transistors then held 730 kit MOS devices (350 of them in the divider's
standard cells), and each Newton iteration of ngspice took about 8 ms,
almost all of it in evaluating the PSP models. A 1.2 us slice of pll_lock
at typical (1.0 us after en) took 20.9 minutes at reltol = 1e-4, which
projected to over five hours for the whole 15.8 us run.

## First settings (2026-12-24)

The whole-loop decks took reltol = 1e-3, vntol = 100 uV and abstol =
100 pA for their own runs, which halved the time a step. The whole runs at
the three corners inside .ci/run still had not finished after 3.25 hours of
CPU each, and CI ran out of its time.

ngspice lowers trtol from 7 to 1 in any circuit that holds XSPICE devices
("Reducing trtol to 1 for xspice 'A' devices"), and pll_lock holds the
d_cosim logic and its bridges, so its steps were bounded seven times
tighter than in the block benches. An option trtol in the deck has no
effect, and `set xtrtol=7` restores the default. Slices of 1.2 us at
typical, each on one core with up to eight runs at once (signoff sim,
2026-12-24):

| Settings | CPU time | Accepted / rejected steps | Mean VCO period after 1 us |
|---|---|---|---|
| gear, reltol 1e-3, trtol 1 | 533 s | 14451 / 6491 | 10467 ps |
| gear, reltol 1e-4, xtrtol 7 | 606 s | 16726 / 8036 | 10453 ps |
| gear, reltol 1e-3, xtrtol 3 | 395 s | 9074 / 3922 | 10530 ps |
| gear, reltol 1e-3, xtrtol 7 | 318 s | 5242 / 2520 | 10615 ps |
| trap, reltol 1e-3, xtrtol 7 | 182 s | 2947 / 1073 | 10657 ps |

Without a cap on the step, trapezoidal integration stopped with a step too
small at 1.56 us at the slow corner (node ibias), and gear with xtrtol 7
stopped at 6.39 us at typical, after the last search step (node
xdut.xcal.xvco_rx.net1). Options that changed nothing in the slice were
itl4 = 40 and a second adc_bridge on the VCO output.

## Settings landed on 2026-12-25

The whole-loop decks then took KLU (`.option klu`), gear, reltol 1e-3,
`set xtrtol=7` and a 100 ps cap on the step (doc/failures/closing_stall.md),
and pll_lock stopped 0.2 us after its figure window. With the core drawn
and extracted (178 devices against 66 in the schematic, because Magic
extracts each finger as its own transistor) pll_lock took 4,484 to 4,780 s
a corner under CI's load in the .ci/run of ac04dab, 347 to 395 s a
simulated microsecond.

The circuit was never made coarser to save time.

## Levers tried on 2026-12-26

Each lever was tried on pll_lock at every corner with `signoff sim` and
kept only if the whole runs finished with spo_ps within 5 ps and vctrl_v
within 5 mV of the landed settings (gear, .ci/run of ac04dab: spo_ps 33.9,
19.1 and 52.0 ps, vctrl_v 0.522, 0.503 and 0.695 V at tt, slow and fast).
The runs of each lever started together, beside up to seven other ngspice
runs on 8 cores, and every run ended 3.2 us after lock first rose.

| Lever | Started (UTC) | Corner | Analysis time | Lock (us) | vctrl_v | spo_ps | ripple_mv | Kept |
|---|---|---|---|---|---|---|---|---|
| trapezoidal, 100 ps cap | 23:40 | tt | 2,792 s | 9.71 | 0.515 | 21.5 | 4.61 | no |
| | | slow | 2,490 s | 8.81 | 0.500 | 38.7 | 10.46 | |
| | | fast | 2,541 s | 7.91 | 0.687 | 60.1 | 5.28 | |
| trapezoidal with damping (xmu 0.45), 100 ps cap | 00:29 | tt | 2,682 s | 9.71 | 0.506 | 32.5 | 6.49 | no |
| | | slow | 2,509 s | 9.71 | 0.485 | 90.8 | 9.09 | |
| | | fast | 2,391 s | 7.91 | 0.680 | 61.8 | 5.85 | |

Trapezoidal integration ran about 1.7 times faster a simulated microsecond
than gear, as the slices had shown, and it no longer stalled with the cap.
Its figures did not agree: vctrl_v moved 7 to 8 mV at tt and fast, spo_ps
12 to 20 ps, and at slow the loop locked a window sooner and the phase
offset was still settling 3 us after lock (160 ps in the window ending
1.5 us after lock). Damping the trapezoidal rule (ngspice's xmu option,
which blends in backward Euler) made it worse, because it changes the
ring's period itself: pll_locked at typical found 160 MHz at 0.505 V open
loop against 0.523 V with gear (run started 00:40 UTC, 397 s), and in
pll_lock vctrl_v fell 16 to 18 mV at tt and slow. Both stay out, and the
whole-loop decks keep gear.

A figure window ending sooner after lock was judged on gear runs of the
tree with the two-stage n sampling (started 00:29 UTC, 3,404, 3,181 and
3,407 s at tt, slow and fast), whose figures for the 3 us window equal the
landed ones. The same runs give the windows that end 1.5, 2 and 2.5 us
after lock rises:

| Window ends after lock | tt spo_ps, vctrl_v | slow spo_ps, vctrl_v | fast spo_ps, vctrl_v |
|---|---|---|---|
| 1.5 us | 29.1, 0.52237 | 23.7, 0.50284 | 51.3, 0.69453 |
| 2.0 us | 31.9, 0.52240 | 16.7, 0.50282 | 45.4, 0.69454 |
| 2.5 us | 31.6, 0.52240 | 19.2, 0.50287 | 45.6, 0.69450 |
| 3.0 us | 33.9, 0.52232 | 19.1, 0.50294 | 52.0, 0.69456 |

vctrl_v agrees within 0.15 mV in every window, but spo_ps moves by up to
6.6 ps from one window to the next at fast, so the 2 and 2.5 us windows
differ from the 3 us window by more than 5 ps there. The 1.5 us window
falls within 5 ps at every corner only by the same scatter, while the run
at slow on 950adde was still settling then. The window stays at 3 us.

The precharge could not be shortened: at slow the filter needs 2.8 us from
power-down to settle within 1 mV of its hold level, far beyond the 0.8 us
that calib gives it (doc/failures/precharge_slow.md). The step settling is
already one reference period, the least that the count's synchroniser
allows.

Two levers were not tried. Fewer and wider fingers in the drawn core would
remove up to about 60 of its 178 extracted devices (about 7% of a whole-loop
run) but needs the core drawn, checked and its bands run again. An
acquisition that starts nearer its locked point, or a wider loop until the
first window, needs a path from the search's last count into the filter
or a pump weight of its own, which neither the pump nor the logic has.
