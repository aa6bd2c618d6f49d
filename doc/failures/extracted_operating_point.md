# Operating point fails with the extracted core and KLU

With the extracted core in place of its schematic, the first operating
point of vco_bands failed at tt and at slow ("Transient op failed, timestep
too small" after gmin and source stepping, singular matrix at
vground#branch and at PSP's internal noise nodes), and pll_lock's failed at
slow (singular at xdut.vco_floor). The same decks with the schematic core
pass.

Found by running the operating point alone on the generated decks
(build/dbg, not kept):

| Change | Result |
|---|---|
| extracted core, KLU | fails |
| extracted core without its 230 wiring capacitors, KLU | passes |
| extracted core, default solver | passes |
| KLU with gmin 1e-11, pivtol 1e-15, itl1 1000 or gminsteps 20 | fails |
| KLU with pivrel 0.1 or 0.5 | passes, without gmin stepping |
| KLU with rshunt 1e12 | passes after the stepping fails |

No single capacitor causes it: a bisection needed both halves of them. The
capacitors add entries to the matrix, which changes the order KLU factors
in, and with the default relative pivot threshold of 1e-3 a small pivot is
kept where the devices are near cut-off in the stop state. The circuit is
not at fault.

Fix: every deck that uses KLU sets `.option klu pivrel=0.1`. The operating
point then converges at every corner, and the whole-loop runs on the
extracted core finish (doc/long_runs.md). The pivot threshold chooses
pivots only, and the solution still meets the same tolerances.
