# Reference clock tree over the fanout limit

The first flow of calib (13:11 UTC on 2026-12-25) built the reference
clock tree with CTS_BUF_DISTANCE at 100 um. Its root buffer drove 16 leaf
buffers, twice the Liberty fanout limit of 8, which holds for clock nets
on ihp-sg13g2 as for any other net. That run gave a setup slack of
0.3566 ns, a hold slack of 0.0862 ns and a logic current of 470.39 uA at
160 MHz with OpenSTA's default activity.

CTS_CLUSTER_SIZE (8) bounds only the leaves' clusters. The root's own
fanout follows from CTS_BUF_DISTANCE, the wire length between buffers.

## Fix

| Attempt | Time (UTC) | Change | Result |
|---|---|---|---|
| 1 | 13:11 | CTS_BUF_DISTANCE 100 um | Root drove 16 buffers against a limit of 8 |
| 2 | 13:14 | CTS_BUF_DISTANCE 50 um | The root met the fanout limit |
| 3 | 13:17 | CTS_BUF_LIST of sg13g2_buf_2 and sg13g2_buf_4 | Clock network power at 160 MHz fell from 223 to 107 uW |
| 4 | 13:48 | CTS_BUF_LIST of sg13g2_buf_2 alone | Clock network power with simulated activity fell from 108.7 to 89.1 uW, setup 0.2083 ns, hold 0.0969 ns, no route violation |

Attempt 2 mended the fanout. The tree builder then chose buf_8 and buf_16
leaves, which doubled the clock network's power at 160 MHz, so attempt 3
limited the clock tree to buf_2 and buf_4. With buf_4 left out as well
(attempt 4), timing still closes, and the power figure of that run comes
from the locked loop's simulated activity (logic_power_activity.md).
flow/config.mk keeps CTS_BUF_DISTANCE at 50 um, CTS_CLUSTER_SIZE at 8 and
buf_2 alone.
