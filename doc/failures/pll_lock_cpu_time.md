# Whole-loop runs far beyond their CPU budget

The plan gave the pll_lock run 20 minutes of one core. The macro on
transistors holds 730 kit MOS devices (350 of them in the divider's
standard cells), and each Newton iteration of ngspice took about 8 ms,
almost all of it in evaluating the PSP models. A 1.2 us slice of pll_lock at
typical (1.0 us after en) took 20.9 minutes at reltol = 1e-4, which
projects to over five hours for the whole 15.8 us run.

Fix: the whole-loop decks set reltol = 1e-3, vntol = 100 uV and abstol =
100 pA for their own runs, which halved the time a step in a 0.4 us trial.
The circuit was not made coarser. The whole run is still well over its
budget; its measured time at each corner is in the README.
