import numpy as np
import pytest

from bad_files import run_post as post_figures
from bad_files import spoil

VDD = 1.2
EN_RISE = 0.2005e-6
LOCK_RISE = 3.0e-6
STEP_AFTER = 1.5e-6
STEP_EDGE = 10e-9
STEP_HOLD = 1.5e-6
PERIOD = 6.25e-9
REF_PERIOD = 100e-9


def pulse_points(rises, high_time, edge, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                   (rise + high_time - edge / 2, vdd), (rise + high_time + edge / 2, 0.0)]
    return points


def clock_rises(end, low_scale=1.0, odd_period=None, odd_at=None):
    """Clock rises every 6.25 ns, scaled by low_scale while the supply is low, with one odd period."""
    down = LOCK_RISE + STEP_AFTER
    up = down + STEP_EDGE + STEP_HOLD
    rises, time = [], 5e-9
    while time < end + 2 * PERIOD:
        rises.append(time)
        period = PERIOD * (low_scale if down < time < up else 1.0)
        if odd_at is not None and odd_at <= time < odd_at + PERIOD:
            period = odd_period
        time += period
    return rises


def write_file(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in columns) + "\n")
        for row in np.column_stack(list(columns.values())):
            handle.write(" ".join(f"{value: .15e}" for value in row) + "\n")


def write_run(run_dir, vdd=VDD, depth=0.05, step_after=STEP_AFTER, lock_drop=None, hold_after=STEP_HOLD,
              low_scale=1.0, odd_period=None, odd_at=None, vctrl=(0.52, 0.51, 0.52), low_hold=STEP_HOLD,
              locks=True):
    down_start = LOCK_RISE + step_after
    up_start = down_start + STEP_EDGE + low_hold
    end = up_start + STEP_EDGE + hold_after
    supply = [(0.0, vdd), (down_start, vdd), (down_start + STEP_EDGE, vdd - depth),
              (up_start, vdd - depth), (up_start + STEP_EDGE, vdd), (end, vdd)]
    en = [(0.0, 0.0), (0.2e-6, 0.0), (0.201e-6, vdd)]
    lock = [(0.0, 0.0), (LOCK_RISE - 50e-12, 0.0), (LOCK_RISE + 50e-12, vdd * locks)]
    if lock_drop is not None:
        start, length = lock_drop
        lock += [(start - 50e-12, vdd), (start + 50e-12, 0.0),
                 (start + length - 50e-12, 0.0), (start + length + 50e-12, vdd)]
    lock.append((end, vdd * locks))
    band = [(0.0, 5.0), (end, 5.0)]
    slow_grid = np.unique(np.round([t for points in (supply, en, lock) for t, _ in points], 15))
    slow = {"time": slow_grid}
    for name, points in (("en", en), ("lock", lock), ("band", band), ("supply", supply)):
        times, values = zip(*points)
        slow[name] = np.interp(slow_grid, times, values)
    write_file(run_dir / "supply_step_slow.txt", slow)

    ref_rises = list(10e-9 + REF_PERIOD * np.arange(int(end / REF_PERIOD) + 1))
    ref = pulse_points(ref_rises, 50e-9, 1e-9, vdd)
    fb = pulse_points([rise + 5e-12 for rise in ref_rises], PERIOD, 0.1e-9, vdd)
    clk = pulse_points(clock_rises(end, low_scale, odd_period, odd_at), PERIOD / 2, 0.1e-9, vdd)
    before, low, after = vctrl
    # vctrl moves only once each edge is over, so each stretch's mean is its level
    control = [(0.0, before), (down_start + STEP_EDGE, before), (down_start + 100e-9, low),
               (up_start + STEP_EDGE, low), (up_start + 100e-9, after), (end, after)]
    idd = [(0.0, 500e-6), (end, 500e-6)]
    grid = np.unique(np.round([end] + [t for points in (ref, fb, clk, control) for t, _ in points], 15))
    grid = grid[grid <= end]
    window = {"time": grid}
    for name, points in (("ref", ref), ("fb", fb), ("clk", clk), ("vctrl", control), ("idd", idd)):
        times, values = zip(*points)
        window[name] = np.interp(grid, times, values)
    write_file(run_dir / "supply_step_window.txt", window)


def run_post(run_dir, vdd="1.2"):
    return post_figures("supply_step_post.py", run_dir, vdd)


# FIGURES

def test_held_lock_and_figures(tmp_path):
    down = LOCK_RISE + STEP_AFTER + STEP_EDGE / 2
    write_run(tmp_path, odd_period=PERIOD * 1.01, odd_at=down + 200e-9)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["lock_held"] == 1
    assert figures["lock_low_ns"] == 0
    assert figures["lock_time_us"] == pytest.approx((LOCK_RISE - EN_RISE) * 1e6, abs=1e-4)
    assert figures["step_down_us"] == pytest.approx(down * 1e6, abs=1e-4)
    assert figures["step_up_us"] == pytest.approx((down + STEP_EDGE + STEP_HOLD) * 1e6, abs=1e-4)
    assert figures["period_error_worst_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["period_error_before_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["vctrl_shift_mv"] == pytest.approx(-10, abs=1e-6)
    assert figures["vctrl_before_v"] == pytest.approx(0.52, abs=1e-9)
    assert figures["vctrl_low_v"] == pytest.approx(0.51, abs=1e-9)


def test_short_period_keeps_its_sign(tmp_path):
    write_run(tmp_path, odd_period=PERIOD * 0.98, odd_at=LOCK_RISE + STEP_AFTER + 1.0e-6)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["period_error_worst_pct"] == pytest.approx(-2.0, abs=1e-3)


def test_odd_period_before_the_step_counts_as_before(tmp_path):
    write_run(tmp_path, odd_period=PERIOD * 1.015, odd_at=LOCK_RISE + 0.5e-6)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["period_error_before_pct"] == pytest.approx(1.5, abs=1e-3)
    assert figures["period_error_worst_pct"] == pytest.approx(0, abs=1e-3)


def test_fast_clock_on_the_low_supply_moves_the_counts(tmp_path):
    # 0.1% short periods on the low supply give 0.128 extra cycles in a whole window of 128
    write_run(tmp_path, low_scale=0.999)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["count_error_worst"] == pytest.approx(128 / 0.999 - 128, abs=2e-3)
    assert figures["count_error_before"] == pytest.approx(0, abs=1e-6)
    assert "note:" in result.stdout


def test_lock_dropping_after_the_step(tmp_path):
    write_run(tmp_path, lock_drop=(LOCK_RISE + STEP_AFTER + 0.7e-6, 50e-9))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["lock_held"] == 0
    assert figures["lock_low_ns"] == pytest.approx(50, abs=0.01)


def test_levels_follow_supply(tmp_path):
    write_run(tmp_path, vdd=1.08)
    result, figures = run_post(tmp_path, vdd="1.08")
    assert result.returncode == 0, result.stderr
    assert figures["lock_held"] == 1


# RUNS THAT GIVE NO FIGURES

@pytest.mark.parametrize("changes, message", [
    ({"depth": 0.03}, "the step holds"),
    ({"depth": -0.05}, "crosses"),
    ({"step_after": 1.0e-6}, "after lock first rose"),
    ({"lock_drop": (LOCK_RISE + 1.0e-6, 0.6e-6)}, "lock is low at the down edge"),
    ({"hold_after": 1.0e-6}, "before the hold"),
    ({"low_hold": 1.0e-6}, "low for"),
    ({"locks": False}, "lock never rose"),
])
def test_runs_unlike_the_deck_fail(tmp_path, changes, message):
    write_run(tmp_path, **changes)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures


@pytest.mark.parametrize("name", ["supply_step_slow.txt", "supply_step_window.txt"])
@pytest.mark.parametrize("how", ["missing", "empty", "truncated", "garbled"])
def test_spoilt_files_fail(tmp_path, name, how):
    write_run(tmp_path)
    spoil(tmp_path / name, how)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "supply_step_post:" in result.stderr
    assert not figures


def test_missing_supply_column_fails(tmp_path):
    write_run(tmp_path)
    spoil(tmp_path / "supply_step_slow.txt", "no_column", "supply")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert not figures


def test_lock_that_fell_and_rose_before_the_step_counts_from_its_first_rise(tmp_path):
    write_run(tmp_path, lock_drop=(LOCK_RISE + 0.3e-6, 0.2e-6))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["lock_time_us"] == pytest.approx((LOCK_RISE - EN_RISE) * 1e6, abs=1e-4)
    assert figures["lock_held"] == 1
