# Whole-loop runs beyond CI's time

CI gives pll_lock the plan's 20 minute budget for the whole loop, and
pll_locked the same. Their runs exceed it, so their rows stand in signoff/pending. The make targets
below run them in full through sweeps/shale_lock_long.toml (every time-out
15 times as long). Every run is recorded here, failures too, with the
commit of its deck and the machine's load while it ran.

| Target | Commit of the decks | Started (UTC) | Corner | Result | CPU time |
|---|---|---|---|---|---|
| pll_lock inside .ci/run (time-out 240 minutes then) | bdf1480 | 05:54, 2026-12-24 | tt, slow, fast | still running after about 3.25 hours of CPU each when the machine's session ended; no figure | over 11,700 s each, 8 runs on 8 cores |
| signoff sim pll_lock (before the make targets; xtrtol 7, since reverted) | d0521a3 with the xtrtol line of 935bf07 | 14:04, 2026-12-24 | tt | stopped with a step too small at 6.39 us after the band search (doc/failures/pll_lock_cpu_time.md); no figure | 50 min, with up to 12 runs on 8 cores |
| the same, slow and fast | d0521a3 with the xtrtol line of 935bf07 | 14:34, 2026-12-24 | slow, fast | stopped by hand after 23 minutes of CPU to free the cores for CI; no figure | 23 min each |
| signoff sim pll_locked --samples 0 (no mismatch) | d0521a3 (deck as now) | 14:16, 2026-12-24 | tt | spo_ps = 131.17, vctrl_v = 0.5545; the ten mismatch samples were not run | 60 min, with up to 12 runs on 8 cores |
