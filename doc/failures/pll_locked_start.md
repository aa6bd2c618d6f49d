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
