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

The divider that loads the output buffer's div_clk tap held 350 of the
bench's 585 MOS devices, although it is held in reset and cannot move the
ring. Without it the operating point above ran in 13 s against 59 s with the
same frequency (trapezoidal, 1e-4).

## Divider clock load

The bench now loads div_clk with the divider's six flops and its 8 fF clock
wire alone, the kit's sg13g2_dfrbpq_1 cells connected as in the divider,
held in reset, with each D at its level for the reset count and N = 16. The
other 158 divider devices see no clock and hang only on the flops' outputs,
which reset holds low. That leaves 427 devices and 1,462 circuit equations
(2,015 before).

We compared the two loads at tt with `signoff sim signoff/shale_lock.toml
vco_bands --corner tt --samples 0`, both with the band figures taken by the
post script from the deck's records. CPU is ngspice's total analysis time.

| Figure | Whole divider | Divider clock load |
|---|---|---|
| coverage_low_mhz | 64.43583 | 64.43359 |
| coverage_high_mhz | 331.8029 | 331.7242 |
| overlap_min | 0.5735543 | 0.5759365 |
| band_step_max_mhz | 16.72221 | 16.81393 |
| kvco_mhz_per_v | 80.04378 | 80.97073 |
| step_room_mhz | 22.41226 | 22.67180 |
| step_room_left_mhz | 5.690053 | 5.857872 |
| stage_cap_min_ff | 30.34336 | 30.34336 |
| startup_ns | 31.37838 | 31.37838 |
| ibias_standby_v | 0.0033904520 | 0.0033904520 |
| f_vctrl0_mhz | 54.15480 | 54.15530 |
| f_mid_mhz | 209.3263 | 209.2368 |
| vco_core_ua | 162.0043 | 161.9736 |
| out_buffer_ua | 94.38751 | 94.32931 |
| bias_ua | 17.54153 | 17.54152 |
| clk_out_rise_ps | 99.42192 | 99.14898 |
| clk_out_fall_ps | 88.06460 | 87.98012 |
| Accepted and rejected time points | 31,293 and 14,240 | 31,278 and 14,290 |
| CPU | 518 s (started 00:01:51 UTC on 2026-12-26) | 345 s (started 00:01:46 UTC on 2026-12-26) |

The two runs shared the machine with each other and with whole-loop runs,
so their CPU times vary from run to run. Earlier runs of the same two decks
took 450 s for the whole divider (started 23:46:09 UTC on 2026-12-25) and
279 s for the clock load (started 23:53:24 UTC), and the previous deck with
its figures computed in the control language took 454 s (started 23:44:06
UTC on 2026-12-25).

Over the 35 slots the single-period frequencies of the two runs differ by
+0.004% on average with a standard deviation of 0.037%, with no trend over
code or vctrl, and the small-signal and start-up figures agree exactly.
This is the period jitter of gear at reltol 1e-4 (0.02% for one period, in
the table above), which the changed time steps draw afresh. overlap_min
and Kvco are differences of single periods and magnify it, as they did for
the settings compared above, so Kvco moved by 1.2% and overlap_min by 0.4%.

A second comparison at the slow corner set the previous deck (whole divider,
figures in the control language, 308 s, started 00:22:33 UTC on
2026-12-26) against the new one (divider clock load and post script, 228 s,
started 00:14:30 UTC). It shows the same pattern. Band edges moved by at
most 0.04% (coverage_low_mhz 48.99881 to 48.99868, coverage_high_mhz
236.3791 to 236.4254, f_mid_mhz 148.5766 to 148.6386), and Kvco by -1.6%
(62.06 to 61.06 MHz/V), so overlap_min went from 0.6263 to 0.6163 and
step_room_left_mhz from 4.905 to 4.629. stage_cap_min_ff, startup_ns and
ibias_standby_v agree exactly, and out_buffer_ua moved by 3.5% for the
reason given below.

Fix: the bench keeps the divider clock load. It runs at 228 s at slow and
283 s at fast (started 00:14:30 and 00:18:36 UTC on 2026-12-26).
band_step_room and band_overlap rest on differences of single periods, so
any change to the bench's circuit can move them by about 1.5% of Kvco.

## Figures from records

The decks now write clk_out (vco_out in the core's bench) and the supply
currents with wrdata, and the slot schedule and the stage capacitances
beside them. benches/vco_bands_post.py takes the crossings and every band
figure from these files through shale_lock/measure.py. On the run of the
whole divider above, every figure agrees with the previous deck's within
3e-7 of its value, except two supply currents. vco_core_ua moved by 2e-6
and out_buffer_ua by 0.22% (94.182844 to 94.387506 uA), because the post
script averages over the exact three periods between their edges, while the
previous deck dropped the two partial time steps at the window's ends, which
fall on clk_out's edges where the buffer draws its peak current.

f_mid_mhz in the tables above is the code 8 frequency 50 mV below mid-rail,
as the deck computed it then. The post script now interpolates it at
mid-rail from the two gain slots (shale_lock/measure.frequency_at), so later
runs print a figure about half a gain step higher.
