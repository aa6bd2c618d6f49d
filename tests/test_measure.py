import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bad_files import run_post as post_figures
from bad_files import spoil
from shale_lock import measure
from shale_lock.measure import (MeasureError, band_ends, band_overlap, band_step_max, control_gain, frequency_at,
                                crossings, figure_window_end, first_crossing, first_period,
                                least_capacitance, lock_time, mean_period, peak_to_peak, phase_offset,
                                read_columns, signoff_run, slot_frequency, startup_time, step_room, transition_times,
                                whole_periods, window_mean)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
EDGE = 1e-9


# WAVEFORM HELPERS

def clock_points(rises, high_time, edge=EDGE, vdd=VDD):
    """Corner points of a clock whose 50% rising crossings are at rises."""
    points = [(rises[0] - edge, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                   (rise + high_time - edge / 2, vdd), (rise + high_time + edge / 2, 0.0)]
    return points


def sample(points, grid):
    times, values = zip(*points)
    return np.interp(grid, times, values)


def common_grid(*point_lists, start, stop):
    """Every corner of every signal, so linear interpolation between rows is exact."""
    times = [start, stop] + [time for points in point_lists for time, _ in points]

    # Round to 1 fs so corners computed two ways do not print as one time twice
    grid = np.unique(np.round(np.array(times), 15))
    return grid[(grid >= start) & (grid <= stop)]


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value: .15e}" for value in row) + "\n")


def regular_clock(period, count, first_rise=10e-9, high_fraction=0.5):
    rises = first_rise + period * np.arange(count)
    return clock_points(list(rises), period * high_fraction)


# READ_COLUMNS

def test_read_columns_returns_asked_columns():
    columns = read_columns(CASES / "measure_good.txt", ["fb", "ref"])
    assert set(columns) == {"time", "fb", "ref"}
    np.testing.assert_allclose(columns["time"], [0, 1e-9, 2e-9])
    np.testing.assert_allclose(columns["ref"], [0, 0.6, 1.2])
    np.testing.assert_allclose(columns["fb"], [0, 0.1, 0.6])


def test_read_columns_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_wrdata(tmp_path / "wave.txt", {"time": time, "en": time * 1e6, "lock": -time})
    columns = read_columns(tmp_path / "wave.txt", ["lock"])
    np.testing.assert_allclose(columns["lock"], -time)


@pytest.mark.parametrize("name, message", [
    ("measure_missing.txt", "no such file"),
    ("measure_empty.txt", "empty"),
    ("measure_header_only.txt", "at least 2"),
    ("measure_truncated.txt", "fields"),
    ("measure_garbled.txt", "not a number"),
    ("measure_time_backwards.txt", "does not increase"),
])
def test_read_columns_rejects_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_columns(CASES / name, ["ref", "fb"])


def test_read_columns_rejects_missing_name():
    with pytest.raises(MeasureError, match="no column clk"):
        read_columns(CASES / "measure_good.txt", ["ref", "clk"])


@pytest.mark.parametrize("text, message", [
    ("ref fb\n0 1\n1 2\n", "start with time"),
    ("time ref\n0 0\n", "at least 2"),
    ("time ref\n0 0\n1e-9 nan\n", "non-finite"),
    ("time ref ref\n0 0 0\n1e-9 1 1\n", "repeated"),
    ("time ref\n0 0\n0 1\n", "does not increase"),
    ("time ref\n0 0\n1e-9 1 2\n", "fields"),
])
def test_read_columns_rejects_bad_text(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_columns(path, ["ref"])


def test_read_columns_rejects_binary(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_bytes(b"time ref\n\x00\xff\xfe\x80\n")
    with pytest.raises(MeasureError):
        read_columns(path, ["ref"])


def test_read_columns_takes_another_scale(tmp_path):
    path = tmp_path / "slots.txt"
    path.write_text("slot code\n0 3\n1 4\n")
    columns = read_columns(path, ["code"], scale="slot")
    np.testing.assert_allclose(columns["slot"], [0, 1])
    np.testing.assert_allclose(columns["code"], [3, 4])
    with pytest.raises(MeasureError, match="start with time"):
        read_columns(path, ["code"])


# CROSSINGS

def test_crossings_finds_each_edge_once():
    points = clock_points([10e-9, 30e-9], 5e-9)
    grid = common_grid(points, start=0, stop=50e-9)
    v = sample(points, grid)
    np.testing.assert_allclose(crossings(grid, v, VDD / 2, "rise"), [10e-9, 30e-9], atol=1e-15)
    np.testing.assert_allclose(crossings(grid, v, VDD / 2, "fall"), [15e-9, 35e-9], atol=1e-15)


def test_crossings_interpolates_at_level():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.25, "rise"), [0.25e-9])
    np.testing.assert_allclose(crossings(t, v, 0.25, "fall"), [1.75e-9])


def test_crossings_sample_on_level_counts_once():
    t = np.arange(5) * 1e-9
    v = np.array([0.0, 0.6, 0.6, 1.2, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.6, "rise"), [1e-9])
    np.testing.assert_allclose(crossings(t, v, 0.6, "fall"), [3.5e-9])


def test_crossings_rejects_unknown_edge():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_first_crossing_raises_without_edge():
    with pytest.raises(MeasureError):
        first_crossing([0, 1, 2], [0, 0.1, 0.2], 0.6, "rise")


# PERIOD

def test_mean_period_of_known_clock():
    points = regular_clock(6.25e-9, 40)
    grid = common_grid(points, start=0, stop=300e-9)
    period = mean_period(grid, sample(points, grid), VDD / 2, 0, 300e-9)
    assert period == pytest.approx(6.25e-9, rel=1e-9)


def test_mean_period_ignores_duty_cycle():
    points = regular_clock(10e-9, 20, high_fraction=0.2)
    grid = common_grid(points, start=0, stop=250e-9)
    assert mean_period(grid, sample(points, grid), VDD / 2, 0, 250e-9) == pytest.approx(10e-9)


def test_mean_period_uses_window_only():
    rises = list(10e-9 + 10e-9 * np.arange(10)) + list(105e-9 + 5e-9 * np.arange(20))
    points = clock_points(rises, 2e-9)
    grid = common_grid(points, start=0, stop=220e-9)
    v = sample(points, grid)
    assert mean_period(grid, v, VDD / 2, 0, 95e-9) == pytest.approx(10e-9)
    assert mean_period(grid, v, VDD / 2, 104e-9, 220e-9) == pytest.approx(5e-9)


def test_mean_period_needs_three_edges():
    points = regular_clock(10e-9, 10)
    grid = common_grid(points, start=0, stop=120e-9)
    with pytest.raises(MeasureError, match="at least 3"):
        mean_period(grid, sample(points, grid), VDD / 2, 5e-9, 25e-9)


def test_mean_period_with_glitch_on_edge():
    points = regular_clock(10e-9, 10, high_fraction=0.5)
    times, values = zip(*points)
    t = np.array(times)
    v = np.array(values)
    glitch_time = 30e-9 + 1e-12
    t = np.append(t, [glitch_time, glitch_time + 1e-12, glitch_time + 2e-12])
    v = np.append(v, [0.62, 0.55, 0.63])
    order = np.argsort(t)
    assert mean_period(t[order], v[order], VDD / 2, 0, 105e-9) == pytest.approx(10e-9)


def test_falling_crossings_ignore_glitch_on_edge():
    t = np.array([0, 10e-9, 11e-9, 11.001e-9, 11.002e-9, 12e-9, 20e-9])
    v = np.array([VDD, VDD, 0.58, 0.65, 0.57, 0.0, 0.0])
    times = crossings(t, v, VDD / 2, "fall")
    assert len(times) == 1
    assert times[0] == pytest.approx(11.002e-9 - 1e-12 * 0.03 / 0.08, abs=1e-16)
    assert len(crossings(t, v, VDD / 2, "rise")) == 0


def test_crossings_need_both_thresholds():
    t = np.linspace(0, 10e-9, 11)
    v = np.array([0.0, 0.0, 0.62, 0.58, 0.63, 0.0, 0.0, 0.65, 0.7, 1.2, 1.2])
    assert crossings(t, v, VDD / 2, "rise") == pytest.approx([6.923076923e-9], abs=1e-15)


# PHASE OFFSET

def ref_and_fb(delays, period=100e-9, count=12):
    ref_rises = 50e-9 + period * np.arange(count)
    fb_rises = ref_rises + np.resize(delays, count)
    ref = clock_points(list(ref_rises), period / 2)
    fb = clock_points(list(fb_rises), period / 2)
    grid = common_grid(ref, fb, start=0, stop=50e-9 + period * (count + 1))
    return grid, sample(ref, grid), sample(fb, grid)


@pytest.mark.parametrize("delay", [300e-12, -200e-12, 30e-9])
def test_phase_offset_sign_and_size(delay):
    grid, ref, fb = ref_and_fb([delay])
    offset = phase_offset(grid, ref, fb, VDD / 2, 0, grid[-1])
    assert offset == pytest.approx(delay, abs=1e-15)


def test_phase_offset_pairs_nearest_edge():
    grid, ref, fb = ref_and_fb([70e-9])
    offset = phase_offset(grid, ref, fb, VDD / 2, 100e-9, 1000e-9)
    assert offset == pytest.approx(-30e-9, abs=1e-15)


def test_phase_offset_swapped_inputs_change_sign():
    grid, ref, fb = ref_and_fb([250e-12])
    assert phase_offset(grid, fb, ref, VDD / 2, 0, grid[-1]) == pytest.approx(-250e-12, abs=1e-15)


def test_phase_offset_averages_in_window():
    grid, ref, fb = ref_and_fb([100e-12, 300e-12], count=12)
    assert phase_offset(grid, ref, fb, VDD / 2, 0, grid[-1]) == pytest.approx(200e-12, abs=1e-15)
    start = 50e-9 + 6 * 100e-9 - 10e-9
    one_edge = phase_offset(grid, ref, fb, VDD / 2, start, start + 20e-9)
    assert one_edge == pytest.approx(100e-12, abs=1e-15)


def test_phase_offset_without_fb_edges_raises():
    grid, ref, _ = ref_and_fb([0.0])
    with pytest.raises(MeasureError, match="no edge pairs"):
        phase_offset(grid, ref, np.zeros_like(ref), VDD / 2, 0, grid[-1])


def test_phase_offset_without_ref_edges_raises():
    grid, _, fb = ref_and_fb([0.0])
    with pytest.raises(MeasureError, match="no edge pairs"):
        phase_offset(grid, np.full_like(fb, VDD), fb, VDD / 2, 0, grid[-1])


# LOCK TIME

def logic_points(changes, stop, edge=EDGE, vdd=VDD):
    """A logic level that starts low and toggles at each 50% time in changes."""
    points = [(0.0, 0.0)]
    level = 0.0
    for change in changes:
        points += [(change - edge / 2, level), (change + edge / 2, vdd - level)]
        level = vdd - level
    points.append((stop, level))
    return points


def lock_trace(en_changes, lock_changes, stop=16e-6):
    en = logic_points(en_changes, stop)
    lock = logic_points(lock_changes, stop)
    grid = common_grid(en, lock, start=0, stop=stop)
    return grid, sample(en, grid), sample(lock, grid)


def test_lock_time_from_en_to_last_lock_rise():
    t, en, lock = lock_trace([0.5e-6], [9e-6, 9.5e-6, 11e-6])
    assert lock_time(t, en, lock, VDD / 2) == pytest.approx(10.5e-6, abs=1e-15)


def test_lock_time_from_first_en_rise():
    t, en, lock = lock_trace([0.5e-6, 1e-6, 2e-6], [12e-6])
    assert lock_time(t, en, lock, VDD / 2) == pytest.approx(11.5e-6, abs=1e-15)


def test_lock_time_is_none_when_lock_ends_low():
    t, en, lock = lock_trace([0.5e-6], [9e-6, 12e-6])
    assert lock_time(t, en, lock, VDD / 2) is None


def test_lock_time_raises_without_en():
    t, _, lock = lock_trace([0.5e-6], [9e-6])
    with pytest.raises(MeasureError):
        lock_time(t, np.zeros_like(t), lock, VDD / 2)


def test_lock_time_raises_when_lock_never_rose():
    t, en, _ = lock_trace([0.5e-6], [])
    with pytest.raises(MeasureError):
        lock_time(t, en, np.full_like(t, VDD), VDD / 2)


def test_lock_time_until_takes_last_rise_before_it():
    t, en, lock = lock_trace([0.5e-6], [9e-6, 9.5e-6, 11e-6, 13e-6, 14e-6])
    assert lock_time(t, en, lock, VDD / 2, until=12e-6) == pytest.approx(10.5e-6, abs=1e-15)
    assert lock_time(t, en, lock, VDD / 2, until=13.5e-6) is None
    assert lock_time(t, en, lock, VDD / 2) == pytest.approx(13.5e-6, abs=1e-15)


def test_lock_time_until_outside_trace_raises():
    t, en, lock = lock_trace([0.5e-6], [9e-6])
    with pytest.raises(MeasureError, match="outside"):
        lock_time(t, en, lock, VDD / 2, until=17e-6)


@pytest.mark.parametrize("lock_changes, end", [
    ([9e-6], 12e-6),  # 3 us after the first rise
    ([9e-6, 9.5e-6, 11e-6], 12e-6),  # a later rise does not move it
    ([13e-6], 15.5e-6),  # 15 us after en comes first
    ([], 15.5e-6),  # no lock
])
def test_figure_window_end(lock_changes, end):
    t, en, lock = lock_trace([0.5e-6], lock_changes)
    assert figure_window_end(t, en, lock, VDD / 2, 3e-6, 15e-6) == pytest.approx(end, abs=1e-15)


def test_figure_window_end_ignores_lock_before_en():
    t, en, lock = lock_trace([2e-6], [0.2e-6, 1e-6, 4e-6])
    assert figure_window_end(t, en, lock, VDD / 2, 3e-6, 15e-6) == pytest.approx(7e-6, abs=1e-15)


def test_figure_window_end_past_trace_raises():
    t, en, lock = lock_trace([0.5e-6], [], stop=15e-6)
    with pytest.raises(MeasureError, match="before the window"):
        figure_window_end(t, en, lock, VDD / 2, 3e-6, 15e-6)


# WINDOW STATISTICS

def test_window_mean_weights_by_time():
    t = np.concatenate((np.linspace(0, 0.5e-6, 200), [0.5e-6 + 1e-12, 1e-6]))
    v = np.concatenate((np.zeros(200), [1.0, 1.0]))
    assert window_mean(t, v, 0, 1e-6) == pytest.approx(0.5, abs=1e-5)


def test_window_mean_and_peak_to_peak_of_triangle():
    t = np.linspace(0, 1e-6, 11)
    v = np.array([0.6, 0.602, 0.6, 0.598] * 2 + [0.6, 0.602, 0.6])
    assert window_mean(t, v, 0, 0.8e-6) == pytest.approx(0.6, abs=1e-12)
    assert peak_to_peak(t, v, 0, 0.8e-6) == pytest.approx(4e-3, abs=1e-12)
    assert peak_to_peak(t, v, 0.1e-6, 0.3e-6) == pytest.approx(4e-3, abs=1e-12)
    assert peak_to_peak(t, v, 0.12e-6, 0.18e-6) == pytest.approx(1.2e-3, abs=1e-12)


def test_window_outside_trace_raises():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="outside"):
        window_mean(t, np.ones_like(t), -0.1e-6, 0.5e-6)
    with pytest.raises(MeasureError, match="outside"):
        peak_to_peak(t, np.ones_like(t), 0.5e-6, 1.1e-6)
    with pytest.raises(MeasureError, match="empty"):
        window_mean(t, np.ones_like(t), 0.5e-6, 0.5e-6)


# BAND OVERLAP

def bands_with_overlaps(overlaps, span=25.0):
    """16 bands of unequal spans whose adjacent overlaps are the given fractions."""
    spans = span + np.arange(16) % 3
    f_low = [60.0]
    f_high = [60.0 + spans[0]]
    for k in range(15):
        narrower = min(spans[k], spans[k + 1])
        f_low.append(f_high[k] - overlaps[k] * narrower)
        f_high.append(f_low[-1] + spans[k + 1])
    return np.array(f_low), np.array(f_high)


@pytest.mark.parametrize("worst", [0, 14, 7])
def test_band_overlap_finds_worst_pair(worst):
    overlaps = np.full(15, 0.5)
    overlaps[worst] = 0.2
    f_low, f_high = bands_with_overlaps(overlaps)
    assert band_overlap(f_low, f_high) == pytest.approx(0.2, abs=1e-12)


def test_band_overlap_uses_narrower_span():
    f_low = 60.0 + 10.0 * np.arange(16)
    f_high = f_low + 20.0
    f_high[0] = f_low[0] + 40.0
    assert band_overlap(f_low, f_high) == pytest.approx(0.5, abs=1e-12)
    f_high[0] = f_low[0] + 12.0
    assert band_overlap(f_low, f_high) == pytest.approx(2.0 / 12.0, abs=1e-12)


def test_band_overlap_negative_for_gap():
    f_low = 60.0 + 30.0 * np.arange(16)
    f_high = f_low + 20.0
    assert band_overlap(f_low, f_high) == pytest.approx(-0.5, abs=1e-12)


@pytest.mark.parametrize("bad_band", [0, 15])
@pytest.mark.parametrize("span", [0.0, -5.0])
def test_band_overlap_rejects_empty_band(bad_band, span):
    f_low = 60.0 + 10.0 * np.arange(16)
    f_high = f_low + 20.0
    f_high[bad_band] = f_low[bad_band] + span
    with pytest.raises(MeasureError, match="span"):
        band_overlap(f_low, f_high)


@pytest.mark.parametrize("count", [15, 17])
def test_band_overlap_rejects_wrong_length(count):
    f_low = 60.0 + 10.0 * np.arange(count)
    with pytest.raises(MeasureError, match="16 bands"):
        band_overlap(f_low, f_low + 20.0)


# POST SCRIPTS

def run_post(script, run_dir, vdd="1.2", logic_power="logic_idd_ua = 95.5\n"):
    power = Path(run_dir) / "logic_power.txt"
    if logic_power is not None:
        power.write_text(logic_power)
    return post_figures(script, run_dir, vdd, extra_env={"SHALE_LOCK_LOGIC_POWER": str(power)})


EN_RISE = 0.5e-6
LOCKED_PERIOD = 6.25e-9 * 1.0005
EARLY_LOCK = (9e-6, 9.5e-6, 11e-6)  # window ends 3 us after the first rise, at 12 us
LATE_LOCK = (13e-6,)  # window ends 15 us after en, at 15.5 us


def clk_rises(start, stop, window_start, window_stop):
    """6 ns outside the measured window and 0.05% slow inside it."""
    rises = list(np.arange(start, window_start, 6e-9))
    time = rises[-1] + 6e-9
    while time < window_stop + LOCKED_PERIOD:
        rises.append(time)
        time += LOCKED_PERIOD
    return rises + list(np.arange(time, stop, 6e-9))


def write_lock_run(run_dir, lock_changes=EARLY_LOCK, window_stop=12e-6, stop=None):
    """A pll_lock record whose figures inside the window differ from those around it."""
    stop = window_stop + 0.2e-6 if stop is None else stop
    window_start = window_stop - 800e-9
    en = logic_points([EN_RISE], stop)
    lock = logic_points(list(lock_changes), stop)
    grid = common_grid(en, lock, start=0, stop=stop)
    band = [(0.0, 0.0), (window_start - 2e-6, 0.0), (window_start - 2e-6 + 1e-9, 11.0),
            (stop, 11.0)]
    grid = common_grid(en, lock, band, start=0, stop=stop)
    write_wrdata(run_dir / "pll_lock_slow.txt",
                 {"time": grid, "en": sample(en, grid), "lock": sample(lock, grid),
                  "band": sample(band, grid)})

    # The window holds 8 reference periods with fb 150 ps late, and other values around them
    start = window_start - 1e-6
    ref_rises = list(start + 30e-9 + 100e-9 * np.arange(int((stop - start) / 100e-9)))
    fb_rises = [rise + (150e-12 if window_start < rise < window_stop else 2e-9)
                for rise in ref_rises]
    ref = clock_points(ref_rises, 50e-9)
    fb = clock_points(fb_rises, 20e-9)
    clk = clock_points(clk_rises(start + 2e-9, stop - 5e-9, window_start, window_stop), 3e-9)
    triangle = [(window_start + 25e-9 * k, 0.6 + 2e-3 * [0, 1, 0, -1][k % 4]) for k in range(33)]
    vctrl = [(start, 0.7), (window_start - 20e-9, 0.7)] + triangle + \
            [(window_stop + 20e-9, 0.5), (stop, 0.5)]
    idd = [(start, 800e-6), (window_start - 20e-9, 800e-6), (window_start - 10e-9, 400e-6),
           (window_stop + 10e-9, 400e-6), (window_stop + 20e-9, 900e-6), (stop, 900e-6)]
    grid = common_grid(ref, fb, clk, vctrl, idd, start=start, stop=stop)
    write_wrdata(run_dir / "pll_lock_window.txt", {
        "time": grid, "ref": sample(ref, grid), "fb": sample(fb, grid),
        "clk": sample(clk, grid), "vctrl": sample(vctrl, grid), "idd": sample(idd, grid)})


@pytest.mark.parametrize("lock_changes, window_stop, lock_us", [
    (EARLY_LOCK, 12e-6, 10.5),
    (LATE_LOCK, 15.5e-6, 12.5),
])
def test_lock_post_figures(tmp_path, lock_changes, window_stop, lock_us):
    write_lock_run(tmp_path, lock_changes, window_stop)
    result, figures = run_post("pll_lock_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["window_end_us"] == pytest.approx(window_stop * 1e6, abs=1e-6)
    assert figures["band_code"] == 11
    assert figures["period_error_pct"] == pytest.approx(0.05, abs=1e-4)
    assert figures["lock_time_us"] == pytest.approx(lock_us, abs=1e-6)
    assert figures["vctrl_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["ripple_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["spo_ps"] == pytest.approx(150, abs=0.1)
    assert figures["idd_transistors_ua"] == pytest.approx(400, abs=1e-3)
    assert figures["idd_logic_ua"] == pytest.approx(95.5)
    assert figures["idd_ua"] == pytest.approx(495.5, abs=1e-3)
    assert "power report" in result.stdout


@pytest.mark.parametrize("logic_power", [None, "", "logic_idd_ua = lots\n", "idd = 95\n",
                                         "logic_idd_ua = -3\n"])
def test_lock_post_fails_without_logic_power(tmp_path, logic_power):
    write_lock_run(tmp_path)
    result, figures = run_post("pll_lock_post.py", tmp_path, logic_power=logic_power)
    assert result.returncode != 0
    assert figures == {}
    assert "logic" in result.stderr


@pytest.mark.parametrize("lock_changes, window_stop", [
    ((9e-6, 11e-6), 12e-6),  # rose, then fell before the window's end
    ((), 15.5e-6),  # never rose
])
def test_lock_post_gives_no_lock_figures_when_unlocked(tmp_path, lock_changes, window_stop):
    write_lock_run(tmp_path, lock_changes, window_stop)
    result, figures = run_post("pll_lock_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"period_error_pct", "window_end_us", "band_code"}
    assert figures["window_end_us"] == pytest.approx(window_stop * 1e6, abs=1e-6)
    assert figures["period_error_pct"] == pytest.approx(0.05, abs=1e-4)


def test_lock_post_fails_when_run_ends_before_window(tmp_path):
    write_lock_run(tmp_path, LATE_LOCK, 15.5e-6, stop=15.4e-6)
    result, figures = run_post("pll_lock_post.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}


def test_lock_post_fails_on_band_between_codes(tmp_path):
    write_lock_run(tmp_path)
    columns = read_columns(tmp_path / "pll_lock_slow.txt", ["en", "lock", "band"])
    columns["band"] = columns["band"] * 0.95
    write_wrdata(tmp_path / "pll_lock_slow.txt", columns)
    result, figures = run_post("pll_lock_post.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}


def test_lock_post_takes_levels_from_supply(tmp_path):
    write_lock_run(tmp_path)
    result, figures = run_post("pll_lock_post.py", tmp_path, vdd="3.0")
    assert result.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("name", ["pll_lock_slow.txt", "pll_lock_window.txt"])
@pytest.mark.parametrize("how", ["missing", "empty", "truncated", "garbled"])
def test_lock_post_fails_on_bad_file(tmp_path, name, how):
    write_lock_run(tmp_path)
    spoil(tmp_path / name, how)
    result, figures = run_post("pll_lock_post.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "pll_lock_post" in result.stderr


def test_lock_post_fails_on_short_window(tmp_path):
    write_lock_run(tmp_path)
    columns = read_columns(tmp_path / "pll_lock_window.txt", ["ref", "fb", "clk", "vctrl", "idd"])
    keep = columns["time"] > 12e-6 - 700e-9
    write_wrdata(tmp_path / "pll_lock_window.txt", {name: values[keep]
                                                    for name, values in columns.items()})
    result, figures = run_post("pll_lock_post.py", tmp_path)
    assert result.returncode != 0
    assert figures == {}


def test_lock_post_fails_without_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/pll_lock_post.py"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# VCO BAND SLOTS

def test_whole_periods_from_first_edge_after_start():
    rises = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert whole_periods(rises, 1.0, 10.0) == (2.0, 3.0)
    assert whole_periods(rises, 1.5, 10.0, periods=3) == (2.0, 5.0)
    assert whole_periods(rises[::-1], 1.5, 10.0) == (2.0, 3.0)


def test_whole_periods_must_end_before_stop():
    rises = [1.0, 2.0, 3.0]
    assert whole_periods(rises, 0.5, 2.0) is None
    assert whole_periods(rises, 0.5, 2.01) == (1.0, 2.0)
    assert whole_periods(rises, 0.5, 10.0, periods=3) is None


def test_whole_periods_rejects_bad_slot():
    with pytest.raises(MeasureError, match="empty slot"):
        whole_periods([1.0, 2.0], 3.0, 3.0)
    with pytest.raises(MeasureError, match="periods"):
        whole_periods([1.0, 2.0], 0.0, 3.0, periods=0)


def test_slot_frequency_counts_periods():
    rises = 10e-9 + 5e-9 * np.arange(10)
    assert slot_frequency(rises, 12e-9, 40e-9) == pytest.approx(200e6)
    assert slot_frequency(rises, 12e-9, 40e-9, periods=3) == pytest.approx(200e6)
    with pytest.raises(MeasureError, match="no 3 whole periods"):
        slot_frequency(rises, 12e-9, 29e-9, periods=3)


@pytest.mark.parametrize("rise_first", [True, False])
def test_first_period_takes_the_pair_that_ends_first(rise_first):
    early = 1.0 + 4.0 * np.arange(4)
    late = early + 2.0
    rises, falls = (early, late) if rise_first else (late, early)
    short = 3.0 * np.arange(6) + 0.5  # a period of 3 on the edge that comes second
    if rise_first:
        assert first_period(rises, falls, 0.5, 20.0) == pytest.approx(4.0)
        assert first_period(rises, short, 0.0, 20.0) == pytest.approx(3.0)
    else:
        assert first_period(rises, falls, 0.5, 20.0) == pytest.approx(4.0)
        assert first_period(short, falls, 0.0, 20.0) == pytest.approx(3.0)


def test_first_period_none_when_slot_is_short():
    assert first_period([1.0, 5.0], [3.0, 7.0], 0.5, 4.0) is None
    assert first_period([1.0, 5.0], [3.0, 7.0], 0.5, 5.5) == pytest.approx(4.0)


# VCO BAND FIGURES

def band_slots(f_low, f_high):
    """Slots as the band decks schedule them: codes up at 0.35 V, then down at 0.85 V."""
    codes = list(range(16)) + list(range(15, -1, -1)) + [8]
    levels = [0.35] * 16 + [0.85] * 16 + [0.55]
    frequencies = list(f_low) + list(f_high)[::-1] + [1.0]
    return codes, levels, frequencies


def test_band_ends_sorts_slots_by_code_and_level():
    f_low = 60.0 + 12.0 * np.arange(16)
    f_high = 110.0 + 13.0 * np.arange(16)
    low, high = band_ends(*band_slots(f_low, f_high), 0.35, 0.85)
    np.testing.assert_allclose(low, f_low)
    np.testing.assert_allclose(high, f_high)
    high, low = band_ends(*band_slots(f_low, f_high), 0.85, 0.35)
    np.testing.assert_allclose(low, f_low)


def test_band_ends_needs_each_code_once():
    codes, levels, frequencies = band_slots(60.0 + np.arange(16), 90.0 + np.arange(16))
    codes[3] = 4
    with pytest.raises(MeasureError, match="code 3 at 0.350 V is held by 0 slots"):
        band_ends(codes, levels, frequencies, 0.35, 0.85)

    codes, levels, frequencies = band_slots(60.0 + np.arange(16), 90.0 + np.arange(16))
    with pytest.raises(MeasureError, match="code 12 at 0.850 V is held by 2 slots"):
        band_ends(codes + [12], levels + [0.85], frequencies + [100.0], 0.35, 0.85)


@pytest.mark.parametrize("value", [0.0, -1.0, np.nan])
def test_band_ends_rejects_a_missing_frequency(value):
    codes, levels, frequencies = band_slots(60.0 + np.arange(16), 90.0 + np.arange(16))
    frequencies[5] = value
    with pytest.raises(MeasureError, match="not a positive"):
        band_ends(codes, levels, frequencies, 0.35, 0.85)


@pytest.mark.parametrize("at_low", [True, False])
def test_band_step_max_takes_the_larger_end(at_low):
    small = 60.0 + 10.0 * np.arange(16)
    large = 110.0 + 10.0 * np.arange(16)
    large[9:] += 4.0  # one step of 14 between codes 8 and 9
    f_low, f_high = (large, small) if at_low else (small, large)
    assert band_step_max(f_low, f_high) == pytest.approx(14.0)


def test_band_step_max_counts_a_falling_step():
    f_low = 60.0 + 10.0 * np.arange(16)
    f_low[5] -= 25.0  # 15 down from code 4, 35 up to code 6
    assert band_step_max(f_low, f_low + 50.0) == pytest.approx(35.0)
    f_low = 60.0 + 10.0 * np.arange(16)
    f_low[15] = f_low[14] - 30.0
    assert band_step_max(f_low, f_low + 50.0) == pytest.approx(30.0)


def test_control_gain_sign_and_order():
    assert control_gain(150e6, 0.55, 158e6, 0.65) == pytest.approx(80e6)
    assert control_gain(158e6, 0.55, 150e6, 0.65) == pytest.approx(-80e6)
    with pytest.raises(MeasureError, match="not in order"):
        control_gain(158e6, 0.65, 150e6, 0.55)


def test_step_room_and_what_is_left():
    room, left = step_room(80e6, 13e6, 0.14)
    assert room == pytest.approx(22.4e6)
    assert left == pytest.approx(9.4e6)
    assert step_room(80e6, 25e6, 0.14)[1] == pytest.approx(-2.6e6)


@pytest.mark.parametrize("smallest", [0, 2, 4])
def test_least_capacitance_finds_smallest(smallest):
    capacitances = np.array([31.0, 32.0, 33.0, 34.0, 35.0]) * 1e-15
    capacitances[smallest] = 30.3e-15
    assert least_capacitance(capacitances, 5) == pytest.approx(30.3e-15)


@pytest.mark.parametrize("capacitances, message", [
    ([30e-15] * 4, "4 node capacitances"),
    ([30e-15] * 4 + [-1e-15], "not all positive"),
    ([30e-15] * 4 + [np.nan], "not all positive"),
])
def test_least_capacitance_rejects_bad_values(capacitances, message):
    with pytest.raises(MeasureError, match=message):
        least_capacitance(capacitances, 5)


# VCO START-UP AND EDGES

def enable_and_output(first_edge, falling_first):
    """en rising at 2.5 ns and an output that starts at first_edge, high or low before it."""
    t = np.linspace(0, 100e-9, 10001)
    en = np.interp(t, [0, 2e-9, 3e-9], [0, 0, VDD])
    idle, moved = (VDD, 0.0) if falling_first else (0.0, VDD)
    out = np.interp(t, [0, first_edge - 0.1e-9, first_edge + 0.1e-9, first_edge + 3e-9, first_edge + 3.2e-9],
                    [idle, idle, moved, moved, idle])
    return t, en, out


@pytest.mark.parametrize("falling_first", [False, True])
def test_startup_time_from_en_to_first_edge(falling_first):
    t, en, out = enable_and_output(30e-9, falling_first)
    assert startup_time(t, en, out, VDD / 2, 90e-9) == pytest.approx(27.5e-9, abs=1e-12)


def test_startup_time_needs_an_edge_before_the_slots():
    t, en, out = enable_and_output(30e-9, False)
    with pytest.raises(MeasureError, match="no edge"):
        startup_time(t, en, out, VDD / 2, 29e-9)
    with pytest.raises(MeasureError, match="never crosses"):
        startup_time(t, np.zeros_like(t), out, VDD / 2, 90e-9)


def trapezoid_clock(rise, fall, period=5e-9, count=6, first=10e-9):
    points = [(0.0, 0.0)]
    for index in range(count):
        start = first + index * period
        points += [(start, 0.0), (start + rise, VDD), (start + period / 2, VDD),
                   (start + period / 2 + fall, 0.0)]
    grid = np.unique(np.concatenate([np.array([time for time, _ in points]), np.linspace(0, 50e-9, 501)]))
    return grid, sample(points, grid)


@pytest.mark.parametrize("rise, fall", [(100e-12, 60e-12), (60e-12, 100e-12)])
def test_transition_times_keep_rise_and_fall_apart(rise, fall):
    t, v = trapezoid_clock(rise, fall)
    measured = transition_times(t, v, VDD, 12e-9, 30e-9)
    assert measured == pytest.approx((0.8 * rise, 0.8 * fall), abs=1e-15)


def test_transition_times_start_after_start():
    t, v = trapezoid_clock(100e-12, 60e-12)
    v = np.where((t > 14e-9) & (t < 16e-9), v * 0.5 + 0.3, v)  # a slow edge before the window
    assert transition_times(t, v, VDD, 15.5e-9, 30e-9) == pytest.approx((80e-12, 48e-12), abs=1e-15)


def test_transition_times_need_a_whole_pair_in_the_window():
    t, v = trapezoid_clock(100e-12, 60e-12)
    with pytest.raises(MeasureError, match="no whole rise and fall"):
        transition_times(t, v, VDD, 12e-9, 17.54e-9)
    with pytest.raises(MeasureError, match="no rise crossing"):
        transition_times(t, v, VDD, 45e-9, 49e-9)


def test_frequency_at_mid_rail():
    assert frequency_at(150e6, 0.55, 158e6, 0.65, 0.6) == pytest.approx(154e6)
    assert frequency_at(150e6, 0.55, 158e6, 0.65, 0.55) == pytest.approx(150e6)
    assert frequency_at(158e6, 0.55, 150e6, 0.65, 0.575) == pytest.approx(156e6)
    with pytest.raises(MeasureError):
        frequency_at(158e6, 0.65, 150e6, 0.55, 0.6)


def test_signoff_run_setting(tmp_path):
    assert signoff_run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.08"}) == (tmp_path, 1.08)
    for environment in ({"SIGNOFF_VDD": "1.2"}, {"SIGNOFF_DIR": str(tmp_path)},
                        {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "high"}):
        with pytest.raises(MeasureError, match="SIGNOFF_DIR and SIGNOFF_VDD"):
            signoff_run(environment)


# DRIFT AND SUPPLY

BAND_LOW = (60 + 12 * np.arange(16)) * 1e6
BAND_HIGH = (110 + 13 * np.arange(16)) * 1e6


def mid_rail(codes, share=0.52):
    return {code: BAND_LOW[code] + share * (BAND_HIGH[code] - BAND_LOW[code]) for code in codes}


def test_search_keeps_the_nearer_of_k_and_k_plus_one():
    assert measure.search_band(mid_rail(range(16)), BAND_LOW, BAND_HIGH, 160e6) == 6
    assert measure.search_band(mid_rail(range(16), 0.62), BAND_LOW, BAND_HIGH, 160e6) == 5


def test_search_keeps_k_on_a_tie():
    counts = {5: 150e6, 6: 170e6}
    assert measure.search_band(counts | mid_rail([3, 4, 7, 8, 9]), BAND_LOW, BAND_HIGH, 160e6) == 5


def test_search_decides_far_codes_from_their_band_ends():
    assert measure.search_band(mid_rail(range(3, 10)), BAND_LOW, BAND_HIGH, 160e6) == 6


def test_search_at_either_end_of_the_bands():
    assert measure.search_band(mid_rail(range(16)), BAND_LOW, BAND_HIGH, 400e6) == 15
    assert measure.search_band(mid_rail(range(16)), BAND_LOW, BAND_HIGH, 10e6) == 0
    assert measure.search_band(mid_rail(range(16)), BAND_LOW, BAND_HIGH, 93e6) == 1


def test_search_that_needs_an_uncounted_code_raises():
    with pytest.raises(measure.MeasureError, match="code 8"):
        measure.search_band(mid_rail([3, 4, 5, 6]), BAND_LOW, BAND_HIGH, 160e6)


def test_lock_vctrl_on_either_side_of_mid_rail():
    points = [(0.35, 120e6), (0.6, 150e6), (0.85, 190e6)]
    assert measure.lock_vctrl(points, 135e6) == pytest.approx(0.475)
    assert measure.lock_vctrl(points, 160e6) == pytest.approx(0.6625)
    assert measure.lock_vctrl(list(reversed(points)), 160e6) == pytest.approx(0.6625)


@pytest.mark.parametrize("points", [[(0.35, 120e6), (0.6, 110e6), (0.85, 190e6)], [(0.35, 120e6)]])
def test_lock_vctrl_needs_a_rising_band(points):
    with pytest.raises(measure.MeasureError):
        measure.lock_vctrl(points, 160e6)


def test_lock_vctrl_outside_the_band_raises():
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.lock_vctrl([(0.35, 120e6), (0.85, 150e6)], 160e6)


@pytest.mark.parametrize("corner, plan", [(-40, (85, 10, 12.5)), (85, (-40, 10, -12.5)), (27, (-40, 6, -67 / 6))])
def test_drift_plan_steps_toward_the_far_end(corner, plan):
    end, steps, step = measure.drift_plan(corner)
    assert (end, steps) == plan[:2]
    assert step == pytest.approx(plan[2])


def test_drift_plan_outside_the_range_raises():
    with pytest.raises(measure.MeasureError):
        measure.drift_plan(125)


def test_drift_room_ends_at_the_last_leading_step_in_reach():
    assert measure.drift_room([True, True, True, False], -12.5) == 25.0
    assert measure.drift_room([True] * 11, 12.5) == 125.0
    assert measure.drift_room([True, False, True], 12.5) == 0.0
    assert measure.drift_room([False, True], 12.5) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.drift_room([], 12.5)


def test_reachable_needs_the_target_between_the_ends():
    assert measure.reachable(150e6, 170e6, 160e6)
    assert not measure.reachable(161e6, 170e6, 160e6)
    assert not measure.reachable(150e6, 159e6, 160e6)


def test_relative_change_keeps_its_sign():
    assert measure.relative_change_pct(50e6, 45e6) == pytest.approx(-10.0)
    with pytest.raises(measure.MeasureError):
        measure.relative_change_pct(0.0, 45e6)


def test_temperature_moved_needs_the_diode_to_follow():
    measure.temperature_moved([-40, -27.5, -27.5, -15], [0.40, 0.394, 0.394, 0.388])
    with pytest.raises(measure.MeasureError, match="probe diode"):
        measure.temperature_moved([-40, -27.5], [0.40, 0.40])
    with pytest.raises(measure.MeasureError, match="probe diode"):
        measure.temperature_moved([85, 72.5], [0.33, 0.326])


def test_signoff_temperature():
    assert measure.signoff_temperature({"SIGNOFF_TEMP": "-40"}) == -40.0
    with pytest.raises(measure.MeasureError):
        measure.signoff_temperature({})


# SUPPLY STEP

def step_trace(nominal=1.2, depth=0.05, down=1e-6, up=2.5e-6, edge=10e-9, end=4e-6):
    times = [0.0, down - edge / 2, down + edge / 2, up - edge / 2, up + edge / 2, end]
    values = [nominal, nominal, nominal - depth, nominal - depth, nominal, nominal]
    grid = np.linspace(0, end, 40001)
    return grid, np.interp(grid, times, values)


def test_supply_step_edges_at_half_depth():
    t, v = step_trace()
    down, up = measure.supply_step(t, v, 1.2, 0.05)
    assert down == pytest.approx(1e-6, abs=1e-12)
    assert up == pytest.approx(2.5e-6, abs=1e-12)


@pytest.mark.parametrize("trace, message", [
    (dict(depth=-0.05), "crosses"),  # a step up, the wrong sign
    (dict(depth=0.03), "holds"),  # too shallow
    (dict(depth=0.07), "holds"),  # too deep
    (dict(nominal=1.21), "off"),  # not at the corner's supply
])
def test_supply_step_unlike_the_asked_one_fails(trace, message):
    t, v = step_trace(**trace)
    with pytest.raises(MeasureError, match=message):
        measure.supply_step(t, v, 1.2, 0.05)


def test_supply_step_needs_one_step():
    t, v = step_trace()
    v = np.where((t > 3.0e-6) & (t < 3.2e-6), 1.15, v)
    with pytest.raises(MeasureError, match="4 times"):
        measure.supply_step(t, v, 1.2, 0.05)


def test_single_periods_and_worst_sign():
    rises = [0.0, 6.25e-9, 12.60e-9, 18.85e-9, 25.0e-9]
    periods = measure.single_periods(rises, 0.0, 25.0e-9)
    assert np.allclose(periods, [6.25e-9, 6.35e-9, 6.25e-9, 6.15e-9])
    worst, error = measure.worst_period(periods, 6.25e-9)
    assert worst == pytest.approx(6.35e-9)
    assert error == pytest.approx(0.016)
    worst, error = measure.worst_period([6.25e-9, 6.1e-9, 6.3e-9], 6.25e-9)
    assert worst == pytest.approx(6.1e-9)
    assert error == pytest.approx(-0.024)


def test_single_periods_keep_to_the_window():
    rises = np.arange(0, 100e-9, 5e-9)
    assert len(measure.single_periods(rises, 12e-9, 31e-9)) == 3
    with pytest.raises(MeasureError):
        measure.single_periods(rises, 12e-9, 14e-9)
    with pytest.raises(MeasureError):
        measure.single_periods(rises, 31e-9, 12e-9)


def test_cycle_count_interpolates_both_ends():
    rises = np.arange(0, 1e-6, 10e-9)
    assert measure.cycle_count(rises, 5e-9, 805e-9) == pytest.approx(80)
    assert measure.cycle_count(rises, 2.5e-9, 805e-9) == pytest.approx(80.25)
    assert measure.cycle_count(rises, 5e-9, 802.5e-9) == pytest.approx(79.75)
    with pytest.raises(MeasureError):
        measure.cycle_count(rises, 805e-9, 5e-9)
    with pytest.raises(MeasureError):
        measure.cycle_count(rises, 5e-9, 995e-9)  # no edge after the stop


def test_reference_windows_are_consecutive():
    edges = 10e-9 + 100e-9 * np.arange(30)
    windows = measure.reference_windows(edges, 50e-9, 2.5e-6, 8)
    assert windows[0] == (pytest.approx(110e-9), pytest.approx(910e-9))
    assert windows[1][0] == windows[0][1]
    assert len(windows) == 2  # the third would end at 2.51 us
    with pytest.raises(MeasureError):
        measure.reference_windows(edges, 50e-9, 600e-9, 8)


def test_low_time_counts_only_low():
    t = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    v = np.array([1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    assert measure.low_time(t, v, 0.6, 0, 5e-9) == pytest.approx(2e-9)
    assert measure.low_time(t, 1.2 - v, 0.6, 0, 5e-9) == pytest.approx(3e-9)
    assert measure.low_time(t, v, 0.6, 2.5e-9, 5e-9) == pytest.approx(1e-9)
