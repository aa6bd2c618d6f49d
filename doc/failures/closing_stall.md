# Step too small after the loop closes

With trtol 7 (restored by xtrtol in pll_lock, the default in pll_locked),
reltol 1e-3 and no cap on the step, whole-loop runs stop with a step too
small some 40 to 330 ns after the loop closes. ngspice names a different
node each time: xdut.icp_up, ibias or none in pll_lock, xtcl.net1 in
pll_locked. The step does not shrink over many points before the stop. The
last accepted steps are a normal 100 to 300 ps, and the next point fails to
converge at every step down to 1e-21 s, so every retry starts from a point
that Newton cannot leave.

We used pll_locked at tt (the deck of 797c2ea with the PMOS-mirror bias and
KLU) as the short reproducer, with one change a run, each run on one core
on 2026-12-25 (build/stall, not kept):

| Change | Result | CPU |
|---|---|---|
| none | step too small at 603.6 ns, 92 ns after closing, node xtcl.net1 (the close buffer's first inverter, at 88 nV) | about 150 s |
| close buffer replaced by the source through 100 ohm, 0.1 ns edge | step too small at 596.9 ns, node close | 144 s, 4,895 accepted and 2,214 rejected points |
| chgtol 1e-16 in place of 1e-14 | ran to 1.2 us | 637 s, 40,899 accepted and 18,766 rejected points |
| step capped at 100 ps (earlier run, known-here) | ran to 1.2 us | 470 s |

What was found:

- The named node follows whatever drives the close line (the divider's
  resets and the PFD's enable), and is a node sitting still at a rail, so
  ngspice names the last node that failed its test, not a cause.
- A tighter charge tolerance, which makes the step control follow the
  devices' charges more closely, moves the stop beyond the run, and so does
  the 100 ps cap. Both point at steps that are too long for the charge
  states of the PSP devices while the ring runs at 160 MHz.
- In the last points of the first run, written out whole, only the ring's
  and the divider's nodes moved by more than a few mV a step. The rppd of
  the loop filter warns about vmax only during the operating point's gmin
  stepping, not in the transient. Each node's capacitance was not listed.

What was not found: a block or device whose change removes the stop. The
divider, the PFD and the pump were not swapped out one by one, because each
such run costs minutes of CPU and the two settings above already separate
a step-control cause from a circuit one. The cause therefore lies in the
step control of ngspice with the kit's OSDI models, and the whole-loop
decks keep the 100 ps cap, which is faster than the tighter chgtol.
