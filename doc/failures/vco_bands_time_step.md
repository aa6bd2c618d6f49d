# VCO band bench read slow at a loose time step

vco_bands took about 14 minutes of one core at each corner in CI. The first
faster version kept the schedule, tightened the slot estimates, added KLU
and ran the transient at reltol 1e-3 with gear. It ran in about a third of
the time, but every band read about 1% below the same bench at 1e-4 and
Kvco read 6% high (86.7 against 81.6 MHz/V at typical). The settling after
each code change was not the cause, because the new schedule at reltol
1e-4 agreed with the old bench within 0.5% on every figure.

We compared settings on one operating point (code 8, vctrl 0.6 V, typical,
20 periods). The reference settings give 217.9 MHz.

| Method and reltol | Frequency | Period jitter (std) | CPU |
|---|---|---|---|
| gear 1e-5 | 217.75 MHz | | 160 s |
| trapezoidal 1e-5 | 217.88 MHz | | 118 s |
| gear 1e-4 | 217.13 MHz | 0.02% | 90 s |
| gear 2e-4 | 216.78 MHz | 0.02% | 61 s |
| gear 3e-4 | 216.49 MHz | 0.04% | 57 s |
| trapezoidal 2e-4 | 217.34 MHz | 0.18% | 40 s |
| gear 1e-3 | 214.51 MHz | | 47 s |

Trapezoidal integration is fast and close on average, but its period
jitter shows in overlap_min and Kvco, because both are differences of
single periods. The whole bench at typical (schematic, the VCO with its
2.8 uA unit, tt) gave:

| Bench and settings | coverage_high_mhz | overlap_min | band step | Kvco | CPU |
|---|---|---|---|---|---|
| previous schedule, gear 1e-4 | 332.07 | 0.6231 | 15.68 MHz | 81.53 MHz/V | 518 s |
| tighter slots and KLU, gear 1e-4 | 331.98 | 0.6202 | 15.71 MHz | 81.64 MHz/V | 456 s |
| the same, gear 2e-4 | 331.64 | 0.6152 | 15.58 MHz | 81.99 MHz/V | 351 s |
| the same, trapezoidal 2e-4 | 331.90 | 0.6051 | 15.78 MHz | 83.88 MHz/V | 273 s |
| the same, gear 1e-3 | 328.21 | 0.5951 | 15.77 MHz | 86.70 MHz/V | 196 s |

Fix: the bench keeps gear at reltol 1e-4, the only setting that stays
within 0.5% of the previous schedule on every figure. The tighter slot
estimates and KLU save 12%, so the bench is still above its 5 minute
budget.

The divider that loads the output buffer's div_clk tap holds about 350 of
the bench's 480 MOS devices and takes about 80% of its CPU time, although
it is held in reset and cannot move the ring. Without it the operating
point above ran in 13 s against 59 s with the same frequency (trapezoidal,
1e-4). It stays in the bench, because every block is loaded by its next
stage, and a lighter load that still presents the flip-flops' clock pins
is the open lever.
