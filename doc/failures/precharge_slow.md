# Filter precharge slower than its window at slow

calib holds both loop filter capacitors through the hold switch for 8
reference periods (0.8 us) before the first search step, and the plan asks
for both within 1 mV of vdd/2 by then. benches/precharge.sp runs the hold
switch, the filter and every block on vctrl from the state that a
power-down leaves, with en rising through a kit buffer (`make precharge`,
runs started at 23:53 and 00:05 UTC on 2026-12-26):

| Corner | vctrl and vc1 at power-down | Hold level against vdd/2 | Both within 1 mV of the hold level |
|---|---|---|---|
| tt | 0.374 V | -2.87 mV | 807 ns after en |
| slow | 0.005 V | -3.26 mV | 2,812 ns after en |
| fast | 0.747 V | -1.06 mV | 498 ns after en |

Two things miss:
- At slow the filter starts from about 0 V, and the transmission gates
  barely conduct at mid-rail on a 1.08 V supply at -40 C. The settling tail
  has a time constant of about 620 ns there, against about 150 ns at tt, so
  the first search steps at slow count with vctrl still below its hold
  level. The search still picked band 9 and the loop locked at slow in the
  .ci/run of ac04dab, but how far the first steps' counts moved was not
  measured.
- The hold level lies 1.1 to 3.3 mV below vdd/2 at every corner, so the
  1 mV of vdd/2 is not met even after settling.

The precharge was not lengthened, because 2.8 us at slow would add 2 us to
every whole-loop run, nor shortened, because no corner settles within fewer
than 8 periods with a period to spare. The fix belongs to the hold switch:
wider gates or a boosted gate drive at the low supply, and a divider trimmed
to vdd/2. Both stay on the pending list (precharge_settling) until the hold
switch is redesigned.

The deck loads the ring's output with 10 fF rather than the output buffer.
With the buffer in place the operating point at slow failed (timestep too
small, run of 03:29 UTC on 2026-12-26), and the deck leaves out the 1e12 ohm
node shunt that finds it elsewhere, because the shunt would set the filter's
power-down level instead of the devices' leakage.
