# Whole-loop runs far beyond their CPU budget

The plan gave the pll_lock run 20 minutes of one core. The macro on
transistors holds 730 kit MOS devices (350 of them in the divider's
standard cells), and each Newton iteration of ngspice took about 8 ms,
almost all of it in evaluating the PSP models. A 1.2 us slice of pll_lock at
typical (1.0 us after en) took 20.9 minutes at reltol = 1e-4, which
projects to over five hours for the whole 15.8 us run.

First fix: the whole-loop decks set reltol = 1e-3, vntol = 100 uV and
abstol = 100 pA for their own runs, which halved the time a step. The whole
runs at the three corners inside .ci/run still had not finished after
3.25 hours of CPU each, and CI ran out of its time.

Second cause: ngspice lowers trtol from 7 to 1 in any circuit that holds
XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices"), and pll_lock
holds the d_cosim logic and its bridges, so its steps were bounded seven
times tighter than in the block benches. An option trtol in the deck has
no effect; `set xtrtol=7` restores the default. Slices of 1.2 us at typical,
each on one core with up to eight runs at once (runs of 2026-12-24, signoff sim):

| Settings | CPU time | Accepted / rejected steps | Mean VCO period after 1 us |
|---|---|---|---|
| gear, reltol 1e-3, trtol 1 (the deck) | 533 s | 14451 / 6491 | 10467 ps |
| gear, reltol 1e-4, xtrtol 7 | 606 s | 16726 / 8036 | 10453 ps |
| gear, reltol 1e-3, xtrtol 3 | 395 s | 9074 / 3922 | 10530 ps |
| gear, reltol 1e-3, xtrtol 7 | 318 s | 5242 / 2520 | 10615 ps |
| trap, reltol 1e-3, xtrtol 7 | 182 s | 2947 / 1073 | 10657 ps |

Trapezoidal integration was faster still, but its whole run at the slow
corner stopped with a step too small at 1.56 us (node ibias). Gear with
xtrtol 7 lengthened the free VCO period in the slice by 1.5% against
reltol 1e-4, and its whole run at typical (signoff sim, started 14:04 UTC
on 2026-12-24, 50 minutes of CPU) went through the band search as planned
(94, 183, 139, 162, 150 and again 162 MHz) and then stopped with a step
too small at 6.39 us, after the last search step and before the first
feedback edge (node xdut.xcal.xvco_rx.net1,
inside the kit buffer that takes the VCO clock to the logic). So the deck
keeps trtol 1, whose whole runs have gone on for over three hours of CPU
without stopping but have not yet been seen to finish. Options that
changed nothing in the slice: itl4 = 40, and a second adc_bridge on the
VCO output (events cost nothing measurable).

The circuit was not made coarser. The whole run needs far more than 20
minutes, so CI gives pll_lock the plan's 20 minutes and pll_locked the same, their
rows stand in signoff/pending as time-outs, and the make targets
pll_lock_tt, pll_lock_corners and pll_locked_samples run them in full
(doc/long_runs.md).
