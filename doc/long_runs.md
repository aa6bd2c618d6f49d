# Whole-loop runs beyond CI's time

CI gives pll_lock and pll_locked the plan's 20 minutes of one core, which
their runs exceed, so their rows stand in signoff/pending. The make targets
below run them in full through sweeps/shale_lock_long.toml (every time-out
15 times as long). Every run is recorded here, failures too, with the
commit of its deck and the machine's load while it ran.

| Target | Commit of the decks | Started (UTC) | Corner | Result | CPU time |
|---|---|---|---|---|---|
