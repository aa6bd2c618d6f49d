#!/usr/bin/env python3
"""Figures of the whole macro through a supply step while locked at N = 16."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shale_lock import measure  # noqa: E402

N = 16
TARGET_PERIOD = 1 / (10e6 * N)
WINDOW_PERIODS = 8  # reference periods a count, as the search and the lock rule count
STEP_DEPTH = 0.05  # the deck's step_depth
STEP_AFTER = 1.5e-6  # the deck's step_after: lock first rising to the down edge's start
STEP_EDGE = 10e-9  # the deck's step_edge
STEP_HOLD = 1.5e-6  # the deck's step_hold
MEAN_SPAN = 0.4e-6  # vctrl is averaged over the last 0.4 us of each stretch


def figures(run_dir, vdd):
    level = vdd / 2
    slow = measure.read_columns(run_dir / "supply_step_slow.txt", ["en", "lock", "band", "supply"])
    window = measure.read_columns(run_dir / "supply_step_window.txt", ["ref", "fb", "clk", "vctrl", "idd"])
    t = window["time"]

    # The deck places the step after lock first rises, and a loop that never
    # locks by its deadline gets none
    en_rise = measure.first_crossing(slow["time"], slow["en"], level, "rise")
    lock_rises = measure.crossings(slow["time"], slow["lock"], level, "rise")
    lock_rises = lock_rises[lock_rises > en_rise]
    if len(lock_rises) == 0:
        raise measure.MeasureError("lock never rose after en, so the deck made no step")
    lock_rise = float(lock_rises[0])

    # The step as the supply shows it, at half its depth
    down, up = measure.supply_step(slow["time"], slow["supply"], vdd, STEP_DEPTH)
    end = float(slow["time"][-1])
    if measure.lock_time(slow["time"], slow["en"], slow["lock"], level, until=down) is None:
        raise measure.MeasureError(f"lock is low at the down edge ({down * 1e6:.4g} us)")
    after_lock = down - lock_rise
    expected = STEP_AFTER + STEP_EDGE / 2
    if abs(after_lock - expected) > 5e-9:
        raise measure.MeasureError(f"the down edge comes {after_lock * 1e9:.1f} ns after lock first rose, "
                                   f"not {expected * 1e9:.1f} ns")
    if abs(up - down - (STEP_EDGE + STEP_HOLD)) > 5e-9:
        raise measure.MeasureError(f"the supply is low for {(up - down) * 1e9:.1f} ns between its edges, "
                                   f"not {(STEP_EDGE + STEP_HOLD) * 1e9:.0f} ns")
    if end < up + STEP_EDGE / 2 + STEP_HOLD - 1e-9:
        raise measure.MeasureError(f"the run ends {(end - up) * 1e9:.1f} ns after the up edge, "
                                   f"before the hold of {STEP_HOLD * 1e9:.0f} ns")

    # Single clock periods, before the step and from the down edge to the end
    rises = measure.crossings(t, window["clk"], level, "rise")
    before_worst, before_error = measure.worst_period(measure.single_periods(rises, lock_rise, down),
                                                      TARGET_PERIOD)
    step_worst, step_error = measure.worst_period(measure.single_periods(rises, down, end), TARGET_PERIOD)

    # Cycles in each window of eight reference periods from lock rising
    ref_rises = measure.crossings(t, window["ref"], level, "rise")
    counts = []
    for start, stop in measure.reference_windows(ref_rises, lock_rise, end, WINDOW_PERIODS):
        count = measure.cycle_count(rises, start, stop)
        offset = measure.phase_offset(t, window["ref"], window["fb"], level, start, stop)
        counts.append((start, stop, count, offset))
    target_count = WINDOW_PERIODS * N
    before = [abs(count - target_count) for _, stop, count, _ in counts if stop <= down]
    during = [abs(count - target_count) for _, stop, count, _ in counts if stop > down]
    if not before or not during:
        raise measure.MeasureError("no whole window before the step, or none after it")

    # Each stretch's mean ends where the edge that closes it starts
    vctrl_before = measure.window_mean(t, window["vctrl"], down - STEP_EDGE / 2 - MEAN_SPAN, down - STEP_EDGE / 2)
    vctrl_low = measure.window_mean(t, window["vctrl"], up - STEP_EDGE / 2 - MEAN_SPAN, up - STEP_EDGE / 2)
    vctrl_after = measure.window_mean(t, window["vctrl"], end - MEAN_SPAN, end)
    lock_low = measure.low_time(slow["time"], slow["lock"], level, down, end)
    result = {
        "lock_time_us": (lock_rise - en_rise) * 1e6,
        "step_down_us": down * 1e6,
        "step_up_us": up * 1e6,
        "lock_held": 1.0 if lock_low == 0 else 0.0,
        "lock_low_ns": lock_low * 1e9,
        "period_worst_ns": step_worst * 1e9,
        "period_error_worst_pct": step_error * 100,
        "period_error_before_pct": before_error * 100,
        "count_error_worst": max(during),
        "count_error_before": max(before),
        "vctrl_before_v": vctrl_before,
        "vctrl_low_v": vctrl_low,
        "vctrl_after_v": vctrl_after,
        "vctrl_shift_mv": (vctrl_low - vctrl_before) * 1e3,
    }
    return result, counts


def main():
    try:
        run_dir, vdd = measure.signoff_run()
        result, counts = figures(run_dir, vdd)
    except measure.MeasureError as error:
        sys.exit(f"supply_step_post: {error}")

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"note: each window of {WINDOW_PERIODS} reference periods from lock rising, with its start, "
          f"cycles of the clock (target {WINDOW_PERIODS * N}) and mean phase offset:")
    for start, _, count, offset in counts:
        print(f"note:   {start * 1e6:8.4f} us  {count:9.4f}  {offset * 1e12:8.1f} ps")


if __name__ == "__main__":
    main()
