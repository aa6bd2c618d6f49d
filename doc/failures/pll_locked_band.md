# Locked-loop bench held at a band that missed 160 MHz

pll_locked holds the band at the code that calibration picks at typical
(band_code) and searches vctrl for 160 MHz in that band with the loop open.
The deck held band 6, taken from the band table of the 1.9 uA DAC unit.
Once the unit went to 2.8 uA (vco_top_band_slow.md), band 6 ran at 184 MHz
with vctrl at 0.56 V at typical. The search drove vctrl down to its 0.3 V
clamp and was still 4.7 MHz fast there. Two trials then sat at the clamp,
the secant step divided by zero, and the ngspice error voided the run.

Fix:
- band_code is 4. In the vco_bands table of the 2.8 uA unit at typical,
  band 4 runs at 157 MHz at mid-rail and band 5 at 172 MHz, and the search
  logic keeps the band whose count is nearest 8N. The first guess of vctrl
  is 0.64 V.
- A search that the clamp holds at the vctrl of its last trial stops there,
  and the loop closes from that trial. A sample with no vctrl for 160 MHz
  then prints no spo_ps, and the run has no error.

Band 4 reaches only 142 MHz at vctrl 1.1 V on the slow corner, so the slow
run had no locked point in the band of typical and printed no spo_ps. The
search therefore moves to another band when its next vctrl would leave 0.35
to 0.85 V, by as many band steps (about 12 MHz) as the frequency error
points at, at most four times, and starts again from the first guess in
that band, as calibration would pick another band at that corner. The slow
run then went from band 4 (36 MHz low at 0.64 V) to band 7 (4.7 MHz low).
band_code still follows the band that pll_lock picks at typical whenever
the VCO or its DAC changes, so that the mismatch samples start there.

## Search rule in the run

A band typed in from an earlier run goes stale with every change of the VCO
or its bias, and the mismatch samples all started in the nominal band. The
deck now finds its band as calibration does: with vctrl at mid-rail it sets
each band bit from bit 3 down, clears it where the VCO runs above 160 MHz,
and keeps band k or k+1, whichever is nearer 160 MHz (k on a tie). Each
band trial times 8 VCO periods. The vctrl search then starts from the kept
band's trial at mid-rail with a 50 mV step, so its slope is measured rather
than assumed, and goes on by secant steps. A probe run at the found vctrl
releases the divider and measures the delay from the clock edge to its
first output edge (253 ps at typical), which places the reference edge at
closing. At typical the search kept band 5 at 0.523 V in six trials, as
pll_lock's calibration does, and the sample settled with spo_ps 32.8
(signoff sim at 23:46 UTC on 2026-12-25, 934 s of analysis time beside
seven other runs).
