# Logic bench and reset test

The calibration logic is checked in Icarus by two benches, both built by `make model` with the unchanged rtl/calib.sv.

- benches/logic_bench.sv closes calib around the real-number model (model/pll_analog.sv) through model/pll_loop.sv. The model loads tests/cases/logic_bench_params.txt, a linear band table with ideal 1 uA pump units that is a test input and not a corner's figures. The bench prints one line per case (`case NAME: pass` or `case NAME: FAIL (what was seen)`) and then `failures = K`. It never stops at a failed case. `+verbose` adds lock times, bands, vctrl and watchdog figures.
- benches/logic_reset.sv runs calib alone and prints `unknown_bits = K`.

The reference runs at 10 MHz, and en rises 10 ns before a reference edge as in benches/model_sweep.sv. Every case starts from en low for at least 300 ns with the ring at its table value.

## Checks in every case

We judge the logic against the calibration and lock rules of the architecture, not against the RTL's own signals, except where a case has to force or read the state register.

- A scoreboard starts at the edge that closes the loop (hold falling). It counts falling VCO edges itself in each window of 8 reference periods every 9, and predicts lock after each window. Two counts of exactly 8N raise lock, two other counts drop it, and 8 windows in a row without lock must reopen the loop. The RTL's counter sees the same number of falling edges as the bench, so any mismatch is a failure.
- 1 ns after every reference edge, lock must be low in every state but tracking, and no unused state code may be held.
- Once locked, n_div must be the limited n, the band must be the one whose count at the hold level is nearest 8N (within two counts of 1.25 MHz), the band must reach N x 10 MHz between 0.35 and 0.85 V, and vctrl must lie between 0.35 and 0.85 V. Lock must then stay high for six windows, and each of eight reference periods must hold exactly N falling VCO edges.
- Lock must rise within 15 us of en, or of the event that restarted calibration.

## Cases

| Case | Stimulus | Expected |
|---|---|---|
| n_8 to n_20 | every legal N | the checks above |
| n_0_limited, n_7_limited, n_21_limited, n_31_limited | illegal N | n_div 8 or 20 within six reference periods of en, lock at that ratio |
| en_low_during_search | en low for 250 ns, 2.35 us after en, back off the reference grid | lock low, hold high, pfd_en and div_rst_n low at once and while en is low, then n sampling first, the loop closed no sooner than 58 periods, lock within 15 us |
| en_low_while_locked | the same, 2 us after lock | the same |
| reference_stopped_during_search | reference held low for 3 us, 3 us after en | sequencer in idle and the outputs at their reset levels within 64 to 68 VCO cycles and 1.3 us of the last edge, held there while the reference is away, then precharge first, full calibration and lock within 15 us of the first new edge |
| reference_stopped_while_locked | reference held high for 3 us, 1.5 us after lock | the same |
| power_up_state_0 to power_up_state_7 | state register set to each code in the first period after the sequencer reset is released, before n is taken | unused codes in idle on the next edge, lock low outside tracking, lock at N = 16 within 30 us |
| state_0_while_locked to state_7_while_locked | the same, 2.1 us after lock | the same, with lock low outside tracking from the first edge after the code is set |
| n_change_edge_before_en, n_change_edge_after_en | n from 12 to 18 on the reference edge before or after en's rise | n_div between 8 and 20 and the limited value of a code that n held on two consecutive edges after en, one of the two values, lock at that ratio |
| n_change_first_sample, n_change_second_sample, n_change_between_samples | n from 12 to 18 on the third or fourth edge after en, or between them | the same |
| n_change_between_first_edges, n_change_between_second_edges | n from 12 to 18 between the first and second or the second and third edges after en | the same |
| n_change_to_illegal | n from 16 to 27 on the fourth edge after en | the same, with 27 limited to 20 |
| n_skew_first_edge_high to n_skew_fourth_edge_high | n from 12 to 18 in two groups of bits, 50 ps before and after the first, second, third or fourth edge after en, so that edge alone sees 30 | the same, and n_div never 20 from the code seen on one edge |
| n_skew_first_edge_low to n_skew_fourth_edge_low | the same with the other groups first, so that edge alone sees 0 | the same, and n_div never 8 from the code seen on one edge |
| n_after_accept_same_edge, n_after_accept_hold_window, n_after_accept_next_period | n at 12, then 18, 30 or 0 at once, 50 ps or 60 ns after the edge on which the sequence goes on to precharge | n_div taken as 12 from two equal samples, unchanged until lock, lock at 12 |
| vco_step_up_8pct, vco_step_down_8pct | ring_scale 1.08 or 0.92, 1.2 us after lock | lock drops within three windows, then either the loop follows the step and locks again with vctrl between 0.35 and 0.85 V, or the sequence restarts at precharge and locks again |
| vco_step_up_40pct, vco_step_down_30pct | ring_scale 1.40 or 0.70, beyond the band's reach | lock drops within three windows, the sequence restarts at precharge after 8 windows without lock, full calibration and lock again |

The state register is an enum, and Icarus refuses to force it with a plain vector, so the bench sets it with `$deposit` 30 ns after a reference edge. The value holds until the next edge, as a force released before that edge would.

An n change on a reference edge races with the logic's sampling, so the bench accepts either value at that edge, provided that the taken value was present on two consecutive edges. The logic samples n through two flip-flops and goes on only when two consecutive registered samples agree (design failure note "n sampled from the pins"). In Icarus every flip-flop sees the same value of n at an edge, so no case can show two of them taking different codes inside a capture window, and the bench judges the taken value only. tests/test_flow_logic.py synthesises calib with Yosys and checks that each bit of n drives nothing but the D input of its n_meta flip-flop.

## Reset test

en starts unknown and is driven low at 5 ns. Four copies of calib see the same en with different clocks and n, and every output bit (band[3:0], hold, pfd_en, div_rst_n, n_div[4:0], lock) is watched without a break from 1 ns after en falls to 2 us after en rises, and is also sampled at six times during the reset and at each of 20 reference periods after en rises. n is 16 from 300 ns before en rises.

| Copy | Reference during reset | VCO during reset | n during reset |
|---|---|---|---|
| reference_only | running | stopped low | unknown |
| clocks_stopped | low until 1 us | stopped low | unknown |
| clocks_running | running | running near 160 MHz | unknown |
| clocks_unknown | unknown until 1 us | unknown until 1 us | floating |

unknown_bits sums the output bits that were ever unknown over the four copies. The test stops with an error if its samples were not all taken or if the sequence did not start after en.

## Planted fault

tests/faults/calib_lock_one_window.patch drops the previous window from the lock rule, so lock rises after a single count of 8N. Applied to a copy of rtl, model, benches and tests with the two-stage n sampling in place (00:16 UTC on 2026-12-26), the logic bench reported `failures = 60`, with every one of the 60 cases failed by the lock detector scoreboard (lock high after the first exact window). The first such run, before the state-upset fix (doc/failures/calib_state_upsets.md), failed all 47 cases of that time. `signoff run` repeats the check on every landing as the fault calib_lock_one_window.

## Last run

In the `.ci/run` of ac04dab (started 14:48 UTC on 2026-12-25, calib with its clock gates) the logic bench gave `failures = 0` and the reset test `unknown_bits = 0`, and signoff's planted fault calib_lock_one_window was caught by the logic bench. Neither bench has corners, so each ran once. The first run, at 13:20 UTC, gave `failures = 6`; the six cases and their fix are in doc/failures/calib_state_upsets.md.

With n sampled through two flip-flops (design failure note "n sampled from the pins"), `signoff sim signoff/shale_lock.toml logic_bench` at 00:15 UTC on 2026-12-26 gave `failures = 0` over the 60 cases, and logic_reset, run at 00:15 UTC as well, gave `unknown_bits = 0`.
