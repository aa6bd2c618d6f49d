import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bad_files import run_post as post_figures
from bad_files import spoil

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
CLOSING = 255e-9
PERIOD = 100e-9


# SYNTHETIC RUN

def pulse_points(rises, high_time, edge, vdd=VDD):
    """Corner points of a pulse train whose 50% rising crossings are at rises."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                   (rise + high_time - edge / 2, vdd), (rise + high_time + edge / 2, 0.0)]
    return points


def write_run(path, offsets, closed=2e-6, vctrl_last=0.57, vctrl_before=0.60,
              drop_fb=None, released=True, vdd=VDD):
    """A closed loop whose feedback edge k lags reference edge k by offsets(k, time).

    Reference edges fall 50 ns after closing and every 100 ns after that, and
    the run ends closed after closing, which is halfway between two edges
    when closed is a whole number of periods.
    """
    closing = CLOSING
    end = closing + closed
    ref_rises = list(closing + PERIOD / 2 + PERIOD * np.arange(int(round(closed / PERIOD))))
    ref_rises = [closing - PERIOD / 2 - PERIOD] + ref_rises
    fb_rises = [rise + offsets(rise, end) for rise in ref_rises
                if drop_fb is None or abs(rise - drop_fb) > 1e-12]
    ref = pulse_points(ref_rises, 50e-9, 1e-9, vdd)
    fb = pulse_points(fb_rises, 6.25e-9, 0.1e-9, vdd)
    pfd_en = [(0.0, 0.0), (closing - 10e-12, 0.0), (closing + 10e-12, vdd * released)]
    middle = end - 8 * PERIOD
    vctrl = [(0.0, vctrl_before), (middle - 20e-9, vctrl_before), (middle - 10e-9, vctrl_last)]

    corners = [end] + [time for points in (ref, fb, pfd_en, vctrl) for time, _ in points]
    grid = np.unique(np.round(np.array(corners), 15))
    grid = grid[grid <= end]
    columns = {"time": grid}
    for name, points in (("ref", ref), ("fb", fb), ("vctrl", vctrl), ("pfd_en", pfd_en)):
        times, values = zip(*points)
        columns[name] = np.interp(grid, times, values)

    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<16}" for name in columns) + "\n")
        for row in np.column_stack(list(columns.values())):
            handle.write(" ".join(f"{value: .15e}" for value in row) + "\n")


def windows(previous, last, before=2e-9):
    """Offsets of previous in the second-last window, last in the last one, before earlier."""
    def offsets(rise, end):
        if rise > end - 8 * PERIOD:
            return last
        if rise > end - 16 * PERIOD:
            return previous
        return before
    return offsets


def run_post(run_dir, vdd="1.2"):
    return post_figures("pll_locked_post.py", run_dir, vdd)


def window_file(tmp_path):
    return tmp_path / "pll_locked_window.txt"


# FIGURES OF A SETTLED LOOP

def test_settled_figures(tmp_path):
    write_run(window_file(tmp_path), windows(148e-12, 150e-12))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["spo_ps"] == pytest.approx(150, abs=0.01)
    assert figures["spo_step_ps"] == pytest.approx(2, abs=0.01)
    assert figures["vctrl_v"] == pytest.approx(0.57, abs=1e-9)
    assert figures["closed_us"] == pytest.approx(2.0, abs=1e-4)


def test_early_feedback_gives_magnitude(tmp_path):
    write_run(window_file(tmp_path), windows(-152e-12, -150e-12))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["spo_ps"] == pytest.approx(150, abs=0.01)
    assert figures["spo_step_ps"] == pytest.approx(2, abs=0.01)


def test_windows_follow_run_end(tmp_path):
    write_run(window_file(tmp_path), windows(40e-12, 42e-12, before=300e-12), closed=3.5e-6)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["spo_ps"] == pytest.approx(42, abs=0.01)
    assert figures["closed_us"] == pytest.approx(3.5, abs=1e-4)


def test_levels_follow_supply(tmp_path):
    write_run(window_file(tmp_path), windows(98e-12, 100e-12), vdd=1.08)
    result, figures = run_post(tmp_path, vdd="1.08")
    assert result.returncode == 0, result.stderr
    assert figures["spo_ps"] == pytest.approx(100, abs=0.01)


# SETTLING

@pytest.mark.parametrize("previous, last, settled", [
    (150e-12, 153e-12, True),
    (153e-12, 150e-12, True),
    (150e-12, 156e-12, False),
    (156e-12, 150e-12, False),
    (-150e-12, 150e-12, False),
])
def test_settling_in_both_directions(tmp_path, previous, last, settled):
    write_run(window_file(tmp_path), windows(previous, last))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["spo_step_ps"] == pytest.approx(abs(last - previous) * 1e12, abs=0.01)
    assert figures["vctrl_v"] == pytest.approx(0.57, abs=1e-9)
    if settled:
        assert figures["spo_ps"] == pytest.approx(abs(last) * 1e12, abs=0.01)
    else:
        assert "spo_ps" not in figures
        assert "did not settle" in result.stdout


def test_missing_feedback_edge_is_not_settled(tmp_path):
    end = CLOSING + 2e-6
    write_run(window_file(tmp_path), windows(150e-12, 150e-12), drop_fb=end - 350e-9)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "spo_ps" not in figures
    assert "spo_step_ps" not in figures
    assert figures["vctrl_v"] == pytest.approx(0.57, abs=1e-9)


# RUNS THAT CANNOT GIVE A FIGURE

@pytest.mark.parametrize("closed", [1.5e-6, 3.6e-6])
def test_fails_outside_closed_span(tmp_path, closed):
    write_run(window_file(tmp_path), windows(150e-12, 150e-12), closed=closed)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "after closing" in result.stderr


def test_fails_without_closing(tmp_path):
    write_run(window_file(tmp_path), windows(150e-12, 150e-12), released=False)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}


def test_fails_on_wrong_supply(tmp_path):
    write_run(window_file(tmp_path), windows(150e-12, 150e-12))
    result, figures = run_post(tmp_path, vdd="3.0")
    assert result.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("how", ["missing", "empty", "truncated", "garbled", "no_column"])
def test_fails_on_bad_file(tmp_path, how):
    write_run(window_file(tmp_path), windows(150e-12, 150e-12))
    spoil(window_file(tmp_path), how, column="pfd_en")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "pll_locked_post" in result.stderr


def test_fails_without_environment():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/pll_locked_post.py"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
