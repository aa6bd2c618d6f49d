# n sampled from the pins

calib took n_div from the live n pins. On each reference edge in n sampling
it compared the pins with their sample from the edge before (n_first) and,
on the same edge, loaded n_div with the limited pin value. n is asynchronous
to the reference. If it moves inside the capture window of that edge, for
example from 12 (01100) to 18 (10010), the comparison can still see 12 while
the n_div flip-flops take some bits of each code:

- 11110 (30), which is not limited, so the loop calibrates and locks near
  300 MHz with lock high,
- 00000 (0), which never locks, so the sequence restarts at precharge until
  en is toggled.

flow/constraint.sdc timed n with an input delay against ref, as if it were
synchronous, so the flow never showed the path. The logic bench cannot show
it either, because in Icarus every flip-flop sees the same value of n at an
edge.

## Fix

n now passes through two reference-domain flip-flops (n_meta, n_sample), and
a third register keeps the previous sample (n_last). The sequence goes on
only when n_sample equals n_last, and n_div takes the limited value of
n_sample. A code caught inside a capture window therefore lasts for one
sample at most and is never taken, and n_div never sees the pins. The three
registers are cleared by en, like n_valid. With n steady, the sequence still
goes on at the fourth reference edge after en, because the sequencer leaves
reset on the second and idle on the third, so the lock time is unchanged
(the logic bench's lock times at every N are the same as before).

The 15 sampling flip-flops, n_div and n_valid change only in idle and
sample, so their clock is gated as the step counts' is, by a latch open
while ref is low and an AND gate. Without the gate the logic drew 16 uA
more at 160 MHz.

The constraint now treats n as the asynchronous input it is: a 5 ns
datapath-only bound from the pins to the n_meta flip-flops and no hold
check. tests/test_flow_logic.py synthesises calib with Yosys and checks that
each bit of n drives only the D input of its n_meta flip-flop. The same test
on the former RTL finds five loads on n[0] (four gates and n_first).

The logic bench gained 13 cases in which n moves between sampling edges, in
two groups of bits that straddle an edge (so that edge alone sees 30 or 0),
or just after the sequence has gone on. Each case must leave n_div between 8
and 20, equal to the limited value of a code that the pins held on two
consecutive edges, and unchanged until lock. The former RTL passes them all,
since Icarus gives every flip-flop the same value of n. The new sampling
with n_div loaded from the pins instead of n_sample fails 7 of them (00:17
UTC on 2026-12-26), two with n_div at 20 and 8 from the codes 30 and 0.

## Flow figures

From `signoff sim signoff/shale_lock.toml logic_flow`, which reads the flow
in build/flow (typical Liberty at 160 MHz for the current):

| Flow | Setup slack | Hold slack | Route violations | logic_idd_ua |
|---|---|---|---|---|
| Before, pins into n_div (read at 23:44 UTC on 2026-12-25) | 0.2962 ns | 0.1054 ns | 0 | 253.13 |
| Two-stage sampling, no clock gate (flow started 00:01 UTC on 2026-12-26, current only) | not read | not read | not read | 269.50 |
| Two-stage sampling with its clock gate (flow started 00:12 UTC, read at 00:15 UTC) | 0.2792 ns | 0.1136 ns | 0 | 254.66 |

In the last flow the bound from n to n_meta is met with 4.72 ns of slack at
the slow corner, and OpenSTA finds no hold path from n.
