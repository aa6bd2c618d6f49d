# VCO drift and supply sensitivity after calibration

The band that calibration picks at enable must carry 160 MHz while the die
warms or cools and the supply moves. With the landed bias the schematic
core meets this at tt and fast, but not on the slow corner: there the
clock at a fixed band and vctrl rises by 16.2 MHz from -40 to 22.5 C and
by 199 MHz per volt of supply. We now give the VCO references a bias
branch of their own with two headroom cells, in bias only, and vco_core
keeps its sizes. The cells bring the slow corner's drift inside its
target (5.3 MHz in 62.5 C, drift room the whole 125 C) and cut the
supply sensitivity from +199 to +78 MHz/V at slow, -39 to -5 MHz/V at tt
and -99 to -69 MHz/V at fast. Supply sensitivity at slow and fast is
still short of the 25 MHz/V target.

## Ring at fixed current

We first held the ring's references at fixed ideal currents (3.3 uA
floor, 3 uA unit, no temperature or supply term) and ran one ngspice
process per temperature from -40 to 85 C in steps of 12.5 C, schematic
netlists, gear, reltol 1e-4 (study.py fixed, runs fixed_CORNER_TEMP).
Code 8 with vctrl at 0 V has no V-to-I current and sits near 160 MHz at
every corner:

| Process, supply | -40 C | 22.5 C | 85 C | Change over 125 C |
|---|---|---|---|---|
| ss, 1.08 V | 140.05 MHz | 151.89 MHz | 162.44 MHz | +16.0% |
| ss, 1.20 V | 148.14 MHz | | 160.56 MHz | +8.4% |
| ss, 1.32 V | 148.97 MHz | | 153.20 MHz | +2.8% |
| tt, 1.08 V | 163.15 MHz | | 176.78 MHz | +8.4% |
| tt, 1.20 V | 163.07 MHz | 166.17 MHz | 166.19 MHz | +1.9% |
| ff, 1.08 V | 180.02 MHz | | 181.62 MHz | +0.9% |
| ff, 1.32 V | 158.60 MHz | 155.82 MHz | 151.61 MHz | -4.4% |

The ring's own drift is set by its headroom, not by the process alone.
Where vdd leaves little over Vtn + |Vtp|, a stage waits for its input to
cross a threshold that falls by a few mV a degree, so the ring speeds up
as it warms. Where the headroom is large, it runs at about I/(C x vdd)
and slows a little as mobility falls. The same runs give the supply
sensitivity at fixed current: +67 MHz/V on ss at -40 C (1.08 against
1.20 V) and -125 MHz/V on ff at 85 C (1.08 against 1.32 V). The sign
changes with headroom in the same way.

The V-to-I's share was read from a dc sweep of vctrl in the same runs
(the voltage on the degeneration rppd over a replica rppd at 1 uA). At
mid-rail it rises from 4.09 to 5.20 uA on the slow corner, 6.48 to
7.55 uA at tt and 9.41 to 10.40 uA at fast, from -40 to 85 C. With the
V-to-I included (code 6 at mid-rail) the ring moves +18.6% at slow,
+4.0% at tt and -2.7% at fast over 125 C, so the V-to-I adds 2 to 3% at
every corner.

A reference that scales the floor and the DAC, most of the current,
would have to fall by about 0.15% a degree on the slow corner and 0.03%
at tt, and rise by about 0.02% a degree at fast. The drift target is
6 MHz in 62.5 C (3.75% at 160 MHz). With the landed bias the slow corner
moves 10.1% in that span and the fast corner 2.3%, so the slow corner's
reference must fall by at least about 0.1% a degree while the fast
corner's may fall by no more than about 0.04% a degree. No single
temperature coefficient meets both, and the compensation has to follow
headroom.

## Figures of each design

Every design was run with study.py design: a band table at the corner's
own temperature (16 codes at 0.35, 0.85 V and mid-rail, code 8 at mid-rail
+/- 50 mV, node capacitance from a 10 GHz small-signal run), a locked
point (the band that the search picks, vctrl where it gives 160 MHz),
then one run per temperature at that band with vctrl at 0.35 V, at the
locked point and at 0.85 V, and at the corner's temperature the supply
50 mV either side. Each temperature is a separate ngspice run with one
thread. The real bias input comes through the kit PMOS mirror of the
band bench, the output buffer drives 200 fF, and its divider and logic
taps carry 20 and 2 fF in place of their cells. The band pins are driven
by sources at the rails. The first slot starts 0.1 us after en for the
landed bias and 0.3 us for the candidates, whose references settle more
slowly. Drift room is the span from the calibration temperature
(warming from -40 C at slow, cooling from 85 C at fast) over which
160 MHz stays between the band's frequencies at 0.35 and 0.85 V, with
the crossing interpolated between steps. The extracted core was not
used.

The landed bias (runs baseline_*) and the recommended headroom design
(runs headroom_*, netlist studies/vco_drift/candidate/bias_headroom.spice)
against the targets, schematic, with the locked point's band and vctrl:

| Figure | Target | tt, landed | tt, headroom | slow, landed | slow, headroom | fast, landed | fast, headroom |
|---|---|---|---|---|---|---|---|
| Band and vctrl at 160 MHz | | 5, 0.525 V | 5, 0.531 V | 8, 0.599 V | 6, 0.583 V | 4, 0.735 V | 3, 0.744 V |
| Move in 62.5 C from calibration | under 6 MHz | | | +16.2 MHz | +5.3 MHz | +3.7 MHz | -1.4 MHz |
| Span over -40 to 85 C | under 6 MHz (aim) | 7.4 MHz | 20.3 MHz | 31.7 MHz | 10.9 MHz | 6.4 MHz | 3.8 MHz |
| Drift room | at least 62.5 C | | | 58.0 C | 125 C | 125 C | 125 C |
| Supply sensitivity, +/-50 mV | at most 25 MHz/V | -38.7 MHz/V | -5.1 MHz/V | +199.2 MHz/V | +78.1 MHz/V | -99.2 MHz/V | -69.0 MHz/V |
| Band 0 at 0.35 V | below 80 MHz | 64.1 MHz | 63.9 MHz | 50.2 MHz | 59.7 MHz | 65.1 MHz | 72.9 MHz |
| Band 15 at 0.85 V | above 230 MHz | 334.1 MHz | 333.1 MHz | 244.2 MHz | 281.8 MHz | 351.8 MHz | 397.1 MHz |
| Least overlap | at least 0.25 | 0.59 | 0.60 | 0.64 | 0.55 | 0.56 | 0.51 |
| Step room, 2 x 0.14 V x Kvco less the largest step | at least 0 | 6.21 MHz | 6.28 MHz | 5.00 MHz | 1.71 MHz | 6.41 MHz | 3.96 MHz |
| Least stage node capacitance | at least 20 fF | 27.5 fF | 27.5 fF | 28.8 fF | 28.8 fF | 26.3 fF | 26.3 fF |
| Bias block supply current | | 17.5 uA | 37.1 uA | 15.8 uA | 36.5 uA | 18.9 uA | 41.6 uA |

The headroom design adds 19.5 uA at tt (the macro's 544.7 uA in the
datasheet would become about 564 uA against the 600 uA limit). The core's
own current is unchanged at tt (160.1 and 159.6 uA in the band table's
gain slot).

The frequency at the locked vctrl over temperature, in steps of 12.5 C
(runs DESIGN_drift_CORNER_TEMP):

| Temperature | slow, landed | slow, headroom | fast, landed | fast, headroom |
|---|---|---|---|---|
| -40 C | 160.0 | 160.0 | 166.4 | 156.2 |
| -27.5 C | 163.3 | 161.8 | 165.9 | 156.7 |
| -15 C | 166.5 | 163.2 | 165.4 | 157.1 |
| -2.5 C | 169.7 | 164.2 | 164.9 | 157.6 |
| 10 C | 172.9 | 164.9 | 164.3 | 158.1 |
| 22.5 C | 176.2 | 165.2 | 163.7 | 158.5 |
| 35 C | 179.4 | 165.1 | 163.0 | 158.9 |
| 47.5 C | 182.6 | 164.6 | 162.4 | 159.2 |
| 60 C | 185.7 | 164.2 | 161.6 | 159.5 |
| 72.5 C | 188.7 | 166.3 | 160.8 | 159.7 |
| 85 C | 191.7 | 170.9 | 160.0 | 160.0 |

All figures are in MHz. At tt the landed bias moves from 154.9 (-40 C)
through 160.0 (27 C) to 162.2 MHz (85 C), the headroom design from 148.2
through 160.0 to 168.5 MHz (runs at -40, 27 and 85 C only). 160 MHz
stays inside the band's 0.35 to 0.85 V range at every temperature of
both designs at tt.

The supply points settle for 30 ns in the landed runs and 60 ns in the
headroom runs. The landed bias run again with 60 ns (supply_check.py,
runs baseline_supply_CORNER) gave -38.8, +195.6 and -100.0 MHz/V, so the
settling time does not explain the difference.

## Designs tried

### Exponential mirror (exp10k, not kept)

The VCO references got a PMOS diode of their own (1 uA, 20 um by 2 um)
with a 10 kohm rppd in its source, so each output sees about 10 mV more
gate drive. In weak inversion that is a gain of exp(IR/nUt), which falls
as Ut rises. A dc sweep of temperature (sizing/mirror.py, checked against
separate runs at -40 and 85 C through an NMOS diode at 1 uA, 0.34453 and
0.27416 V both ways) gave a unit current falling by 0.080, 0.049 and
0.030% a degree at -40, 22.5 and 85 C on ss at 1.08 V, and by 0.111,
0.078 and 0.056% a degree on ff at 1.32 V. The coefficient is larger on
ff than on ss, the opposite of what the ring needs.

The full study (runs exp10k_*, tt at -40, 27 and 85 C) confirms it. The
fast corner moved +8.1 MHz in the 62.5 C from 85 C, against +3.7 MHz
landed, and supply sensitivity stayed at +229.5 MHz/V (slow) and -73.5
MHz/V (fast). The outputs were also not scaled back to the landed
currents (the unit read 11% high at tt), so the slow corner's step room
went negative (-1.15 MHz). A further fault showed in the traces: the
1 uA diode carries about 220 um2 of gate and settles over several hundred
ns. In run exp10k_drift_slow_-40.0 the ring starts 250 ns after en, and
in exp10k_lock_slow it still rises by 2.5% across the slot that ends at
0.43 us, so the figures at the calibration temperature (154.4 MHz where
the lock run found 160 MHz) are not settled either. We dropped this
design.

### Single headroom cell (DC only, not kept)

A PMOS diode and two NMOS gate voltages in weak inversion below vdd, with
a resistor, measure the headroom, and the current that they take from a
1 uA copy is removed from a boost added to the references (netlist
sizing/h4_l80.spice). Against the landed bias the DAC unit changed by
-0.133/V of supply and -3.8% over 62.5 C on ss, and by +0.035/V and
+2.3% on ff (sizing/mirror.py compare), far short of the -1.4/V and
about -11% that ss needs. The weak-inversion gate voltages move little
between ss and tt, so the cell barely told the corners apart. It was not
run as a full study.

### Two headroom cells (headroom, kept)

The kept design adds a second cell for the high-headroom side and uses
an rppd drop in place of one gate voltage in each cell.

- Boost cell: xhn takes (vdd - Vsg - 0.35 V - Vgs)/21 kohm out of a 2 uA
  copy, and the rest is mirrored 1:1 into the VCO references. On ss at
  1.08 V and -40 C this adds about a quarter to the references, falling
  with vdd and temperature, and it is gone at tt and ff.
- High-headroom term: xlp passes (vdd - Vgs - 0.25 V - Vsg)/208 kohm into
  a 6 uA sink. The references get the sink's copy less xldiode's, which
  is xlp's current, and it rises with vdd where the ring slows with it.
- The fixed copy into the references went from 4 to 2 uA, so the unit
  reads within 1% of the landed current at tt.

The sizing went through several steps, each a DC sweep of the unit
current against the landed bias (sizing/tune.py, whose earlier grids are
kept in the logs sizing/tune*.out):

- Three gate voltages and rhigh resistors gave the right supply slope on
  ss (-1.21/V) but -31% over 62.5 C (tune2.out), about twice the
  ring's ratio of temperature to supply. An rppd in place of one gate
  voltage and for the resistors brought it to -1.40/V and -12.5%
  (tune4.out), and to -5.1% on ff (tune7.out).
- The first full run (netlist sizing/k_400_6_2.0.spice, runs kept in
  build/vco_drift/rejected) settled far too slowly: in its tt lock run
  the ring read 274 MHz 65 ns after en and still 200 MHz at 266 ns,
  because the split diodes were 2 by 8 um and 6 by 20 um at about 1 uA.
  They are now 1 by 4 um and 1.5 by 5 um and the DC figures stayed
  within 0.05/V and 0.6%. The ring still starts fast (up to 231 MHz at
  tt) while the cells settle, and it is within 0.1% of its final
  frequency about 0.2 us after en (runs headroom_lock_CORNER), well
  inside the 0.8 us precharge.

The DC sweeps promised more on ss than the transient gave. The DC unit
change of -1.36/V should have left the slow corner near +10 MHz/V, but it
reads +78.1 MHz/V. In the low-headroom regime the frequency rises less
than in proportion to the current, so a given share of current moves it
less. The fast corner is short because the term's relative slope
(+0.34/V on the unit) is about half of the +0.69/V needed, and no sizing
found in the grids reached more than +0.35/V.

## On the extracted core

vco_bands with the two headroom cells in place of spice/bias.spice, on the
extracted core (run of 07:58 UTC on 2026-12-26, doc/long_runs.md), gave a
drift room of 67, 100 and 125 C at tt, slow and fast, so drift_room is met,
and -10.3, +89.1 and -84.7 MHz/V of supply sensitivity. Two band rows that
the landed bias meets then fail: band 0 at 0.35 V reads 84.6 MHz at fast
(at most 80), and the slow corner's largest band step grows to 24.1 MHz, so
band_step_room reads -7.99 MHz (at least 0). The design is therefore not
landed. At slow the boost nearly doubles the DAC unit at -40 C, so the
largest band step grows from 12.5 to 24.1 MHz, while Kvco (61.2 against
57.5 MHz/V), which the V-to-I in the core sets, does not follow. A
compensation that acts on the DAC unit from bias alone therefore widens
the steps beyond the vctrl room.

Two variants with the headroom cells on the floor alone and the unit back
on the fixed reference (runs of 08:33 UTC, doc/long_runs.md) did not help.
With the floor at 3.3 uA the slow corner's largest step still grew to
23.0 MHz (step room -6.06 MHz), band_low read 85.7 MHz at fast and the
drift room at slow was 50 C. With the floor cut to 2.8 uA band_low held
(74.0 MHz at fast), but the largest step at slow was 22.1 MHz (step room
-4.81 MHz) and the drift room at slow fell back to 25 C. The steps at slow
grow with the total starving current, whichever reference carries it, so
the low-headroom ring's response, not the unit alone, widens them. A next
design must therefore scale the V-to-I with the references, which changes
the drawn core, or give the ring a supply of its own.

## Open points

- Supply sensitivity at the locked point is unmet at slow (+78.1 MHz/V)
  and fast (-69.0 MHz/V) against 25 MHz/V. The landed bias gave +199.2
  and -99.2 MHz/V. A steeper boost on ss must be sized on the transient,
  not on the DC unit current. On ff the term's slope must double, and its
  current already lifts band 0 at 0.35 V from 65.1 to 72.9 MHz, so a
  steeper term needs a smaller fixed copy beside it. A ring supply of its
  own would remove the supply term at every corner, but that is a core
  change.
- The slow corner moves 10.9 MHz over the whole range (the aim is 6 MHz),
  and tt now moves 20.3 MHz, mostly because the high-headroom term rises
  with temperature there. Neither is a row, and drift room is the whole 125 C
  at slow and fast.
- The slow corner's step room fell from 5.00 to 1.71 MHz, because the
  boost raises the bands there. It must be checked on the extracted core
  in vco_bands before the design lands.
- The crossings (ss at 1.32 V, ff at 1.08 V) were run only at fixed
  current, not with the new bias.
- The cells use about 1.6 mm of rppd at 0.5 um width (350, 250, 208 and
  21 kohm) and weak-inversion devices, whose mismatch was not run. Bias
  is not drawn, so the area is not yet counted.
- The schematic core was used throughout. vco_bands with the extracted
  core and its drift and supply rows is the figure that counts. With the
  landed bias it picks band 9 at slow, where 160 MHz needs 0.499 V, and
  gives a drift room of 25 C (vco_bands runs started 05:36 UTC on
  2026-12-26, doc/long_runs.md). The schematic picks band 8 at 0.599 V
  and gives 58 C. A lock may land anywhere within half a band step of
  mid-rail, and that alone moves the room by tens of degrees, so a design
  must be judged at the lowest lock point that the search can leave.

## A ring supply of its own (reasoning, not simulated)

The fixed-current runs above also bound what a regulated ring supply could
do; no regulator was simulated. A regulator from vdd needs some dropout, so
at the lowest supply of 1.08 V the ring would run below it. Its supply
sensitivity would then be the regulator's rejection alone, but the ring at
fixed current drifts most where its headroom is least: +16.0% over 125 C on
ss at 1.08 V, against +8.4% at 1.20 V and +2.8% at 1.32 V. Below 1.08 V the
trend of those runs puts the slow corner's drift higher still, so a fixed
ring supply would trade the supply term for a larger temperature term
there. A ring supply that rose with the thresholds (ss and cold) would need
more than 1.08 V. Starving currents that follow the ring's headroom, with
the V-to-I in the core scaled with them, remain the next design, and they
change the drawn core.

The study's scripts and netlists are in studies/vco_drift: run.sh runs
every step in order, study.py writes and runs the decks, summary.py prints
the tables above, sizing/ holds the DC sweeps, and candidate/ the two
netlists tried in full with the templates that the sizing scripts fill in.
The runs, one folder each with its deck, log and trace, and the figures
(*.json) are written to build/vco_drift, which is not committed. Every
figure above comes from the runs made there between 05:10 and 07:05 UTC on
2026-12-26, with the scripts then in that folder. The bias block in
spice/bias.spice is unchanged, so the landed circuit is still the one that
signoff/pending reports.
