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

A pivot threshold of 0.1 was enough for the first drawn core. After the second layout
pass (doc/failures/dac_track_coupling.md) pll_lock and vco_bands failed
their operating point at slow again, this time also with the default
solver. Run alone on the generated pll_lock deck at slow (build/dbg3, not
kept):

| Change | Result |
|---|---|
| KLU, pivrel 0.1 or 0.5 | fails |
| default solver | fails |
| KLU, pivrel 0.1, gmin 1e-10, rshunt 1e14 or noopiter | fails |
| nodesets on the starved nodes ps1 to ps5 and ns1 to ns5 | fails |
| optran 1 1 1 10n 2u 0 (a 2 us transient as the operating point) | passes, with vctrl at 4.9 mV instead of its leakage-set 0.127 V |
| optran with a supply ramp | errors or returns every node at 0 V |
| KLU, pivrel 0.1, rshunt 1e12 | passes, and every node of the extracted core agrees with the schematic's operating point within 0.09 V (the starved nodes ps2 and ps4, which float while en is low) and 0.2 mV elsewhere |

In the stop state at -40 C most of the extracted core's 178 transistors are
off, and each adds three internal PSP nodes, so the matrix is close to
singular. The 1e12 ohm shunt on every node gives each a path to ground.

Fix: every deck that uses KLU sets `.option klu pivrel=0.1 rshunt=1e12`.
The shunt draws 0.6 pA at mid-rail. Over a 100 ns reference period it moves
vctrl by as much charge as a 1 uA pump current delivers in 0.06 ps, so it
shifts the static phase offset by well under 1 ps.
