# Loop bench that never started

The first pll_locked deck enabled the macro from t = 0. The operating point
then put the ring at its balanced DC point, the transient never left it, and
no feedback edge came in 3 us, so vctrl ran to the rail. The run at
typical in the first CI run printed no figure for that reason.

A second version enabled the ring at 20 ns and closed the loop at 510.5 ns,
which put the release of the PFD's reset about 0.1 ns before the buffered
reference edge. A probe of one sg13g2_dfrbp_1 put its recovery window
between 0.15 and 0.1 ns before the clock edge at typical, and the run
stopped 40 ns later with a timestep too small.

Fix: en rises after the operating point, and the loop closes at 511.5 ns,
about 0.9 ns after the reference edge, as the logic closes it. The macro
itself is not exposed: the logic releases pfd_en after the edge, and the
probe showed a clean reset release from 0 to 0.5 ns after it.

The run still stopped with a timestep too small 0.19 us after the loop
closed. The deck then carried the looser tolerance of the whole-loop decks
(reltol = 1e-3, vntol = 100 uV, abstol = 100 pA). Trapezoidal integration at
that tolerance stopped at 0.55 us. With the configuration's reltol = 1e-4
the same deck ran 1 us with the loop closed, at 1276 s of CPU.

Fix: pll_locked keeps reltol = 1e-4. pll_lock still runs at 1e-3 to fit its
time; whether its closed loop survives at that tolerance is shown by its own
runs, whose result is in the README.

## Start from the operating point and own releases

The deck now keeps en high in the operating point, so the bias lines start
settled, and holds the ring node r1 low there by an initial condition, so
the ring leaves its balanced point at t = 0. The divider and the PFD have
releases of their own, as the logic gives them in the macro. Both come from
the last open-loop trial, which the closing run repeats up to the release.
The divider leaves reset halfway between two VCO edges and the PFD 50 ns
before the first feedback edge, so neither release is near a clock edge of
its flops.

The closed loop now runs at reltol 1e-3 with the step capped at 100 ps
(closing_stall.md), which ran at every corner. The comparison with the
configuration's tolerances is below.

| Tolerances, tt, no mismatch (2026-12-25) | spo_ps | vctrl_v | Settled after closing | CPU |
|---|---|---|---|---|
| reltol 1e-3, vntol 1e-4, abstol 1e-10 (the deck) | 47.54 | 0.62792 | 1.6 us | 650 s |
| reltol 1e-4, vntol and abstol at their defaults | 48.71 | 0.62628 | 2.2 us | 1823 s |

Both runs used KLU and the 100 ps cap. They agree within 1.2 ps and 1.6 mV,
inside the 5 ps and 5 mV that we allow, so the deck keeps reltol 1e-3. The
open-loop searches of the two runs stopped 1.1 mV apart, so each run closed
from its own point. The run at 1e-3 shows about 10 ps of phase noise from
period to period, against under 3 ps at 1e-4, and the window means hide it.
