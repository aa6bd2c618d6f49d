# VCO top band short of its margin on the slow corner

With a DAC unit of 1.9 uA, band 15 at 0.85 V reached 278.5 MHz at typical
but only 204.3 MHz on the slow corner, 2% over the specification's 200 MHz
where the plan asks for 230 MHz before extraction. Every band lost about the
same share at slow (the step fell from 11.5 to 8.5 MHz), so the loss is in
the ring and not in the DAC. A starved stage switches when its input reaches
the next stage's threshold, and that threshold is highest on ss at -40 C, so
the frequency per microampere falls by about a quarter there. The lower
supply does not win it back.

Fix: the bias block's DAC unit went from 1.9 to 2.8 uA (xunit, w = 2.8 um).
A sweep of that width at the slow corner, band 15 at 0.85 V, gave:

| Unit | Band 15 at 0.85 V, slow |
|---|---|
| 1.9 uA | 204.3 MHz |
| 2.4 uA | 226.0 MHz |
| 2.8 uA | 242.7 MHz |
| 3.2 uA | 258.5 MHz |

We took 2.8 uA, which leaves about 5% over 230 MHz for mismatch. The floor
is unchanged, so band 0 at 0.35 V stays near 75 MHz at typical and fast.
The step grows to at most 15.8 MHz at typical and 11.8 MHz at slow, which
is still inside the vctrl room of 2 x 0.14 V x Kvco at each corner, and the
least overlap falls from 0.71 to about 0.6.
