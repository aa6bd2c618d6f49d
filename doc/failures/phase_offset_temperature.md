# Static phase offset that grew with temperature

Whole-loop runs locked with a static phase offset of 84, 139 and 186 ps at
the slow, typical and fast corners. At Icp = 16 uA and Tref = 100 ns, each
10 nA of steady current into vctrl is worth about 60 ps, so leakage was the
first suspect.

## DC currents into the loop

We held vctrl (and C1 through the filter) at the lock voltage with the
pump idle, the amplifier, the hold switch with hold low and en high, the
filter and the VCO's input device, and read each branch's current. Currents
are into vctrl or C1, in pA.

| Branch | slow, 0.56 V | tt, 0.56 V | fast, 0.70 V |
|---|---|---|---|
| UP steering switch (off) | 0.06 | 0.54 | 10.1 |
| DN steering switch (off) | -0.01 | -0.07 | -1.1 |
| Amplifier input | 1.4 | 5.7 | 9.8 |
| Hold switch, NMOS on vctrl and on C1 | -0.03 | -0.29 | -4.2 |
| Hold switch, PMOS on vctrl and on C1 | 0.22 | 2.3 | 846 |
| VCO input gate | -0.42 | -1.5 | -9.9 |
| Sum | 1.2 | 6.7 | 850 |

The hold switch's PMOS gates dominate at the fast corner, because the off
divider leaves its midpoint near vdd (1.21 V). Even there the sum is 0.85
nA, about 5 ps, so leakage is not the cause and the hold switch is
unchanged. The new amplifier moves these figures by a few pA only.

## Charge per reference cycle

The offset is set by the charge that the pump delivers each cycle when the
reference and feedback edges arrive together. We drove the PFD's two inputs
from one edge through kit buffers, ran the pump, amplifier, hold switch and
filter with C1 held at the lock voltage, and integrated the current into C1
over five cycles. The net charge divided by Icp predicts the offset.

| Per cycle | slow, 0.56 V | tt, 0.56 V | fast, 0.70 V |
|---|---|---|---|
| PFD reset pulse | 885 ps | 554 ps | 397 ps |
| UP and DN current at vctrl, N = 16 | 16.7 and 16.1 uA | 18.6 and 19.4 uA | 20.0 and 22.4 uA |
| Net charge, original pump and amplifier | -1.49 fC | -2.12 fC | -3.07 fC |
| The same over 16 uA | 93 ps | 133 ps | 192 ps |
| Net charge, two-stage amplifier | -1.51 fC | -1.83 fC | -1.60 fC |
| Net charge, two-stage amplifier and UP drivers | +0.31 fC | -0.55 fC | -0.87 fC |
| The same over 16 uA | 19 ps | 35 ps | 54 ps |

The original prediction follows the whole-loop figures within 9 ps, and it
splits into three parts:

- Charge sharing on us and ds. Dump sat 22 mV below vctrl at the fast
  corner, which cost about 2 fC a cycle and grew with temperature. The
  two-stage amplifier holds dump within 4.3 mV (doc/failures/pump_amp_gain.md).
- Drive skew. upb and dnb come from single inverters and up and dn from
  buffers, so the complements lead by one gate delay. At the end of an UP
  pulse both UP switches were off together and the unit current charged us,
  which then drained to dump. At the start of a DN pulse both DN switches
  were off and ds fell, which vctrl then refilled. Both cost charge, about
  2 fC at the slow corner. The UP switches now have local inverters with a
  strong pull-down and a weak pull-up, so they make before they break.
  Giving the DN pair the same treatment over-corrected (+1.6 fC at slow),
  so it keeps the PFD's drive and its loss partly cancels the UP overlap.
- UP and DN mismatch during the reset pulse. At the fast corner the DN
  units carry 2.4 uA more than the UP units, because their drains sit at
  0.62 V against 0.3 V on the reference diode, which is -0.96 fC a cycle and
  most of what remains there.

The pump's off units park their gates at the rails and leak into us and ds,
which the amplifier holds, so they add nothing into vctrl.

The whole-loop offset has not been rerun with these changes.
