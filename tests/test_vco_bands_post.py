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
RISE = 100e-12
FALL = 60e-12

# Bands 60 + 12k MHz at 0.35 V and 110 + 13k MHz at 0.85 V: spans of 50 + k,
# overlap (38 + k)/(50 + k), least at band 0, largest step 13 MHz at 0.85 V.
F_LOW = (60 + 12 * np.arange(16)) * 1e6
F_HIGH = (110 + 13 * np.arange(16)) * 1e6
F_BELOW, F_ABOVE, F_ZERO = 150e6, 158e6, 45e6  # code 8 at 0.55 and 0.65 V, code 0 at 0 V
EN_RISE = 2.5e-9
FIRST_EDGE = 30e-9
STAGE_CAPS = [31.0e-15, 32.0e-15, 30.3e-15, 33.0e-15, 34.0e-15]
CORE_UA, BUFFER_UA, BIAS_UA = 42.0, 55.0, 12.0

EXPECTED = {
    "coverage_low_mhz": 60.0,
    "coverage_high_mhz": 305.0,
    "overlap_min": 38 / 50,
    "band_step_max_mhz": 13.0,
    "kvco_mhz_per_v": 80.0,
    "step_room_mhz": 22.4,
    "step_room_left_mhz": 9.4,
    "stage_cap_min_ff": 30.3,
    "startup_ns": 27.5,
    "f_vctrl0_mhz": 45.0,
    "f_mid_mhz": 154.0,  # halfway between the two gain slots, at vdd/2
    "vco_core_ua": CORE_UA,
    "out_buffer_ua": BUFFER_UA,
    "bias_ua": BIAS_UA,
    "clk_out_rise_ps": 80.0,
    "clk_out_fall_ps": 48.0,
}
CORE_FIGURES = ("coverage_low_mhz", "coverage_high_mhz", "overlap_min")


# SYNTHETIC RUN

def schedule(core):
    """(code, vctrl, periods, frequency) of every slot, in the decks' order."""
    slots = [(code, 0.35, 1, F_LOW[code]) for code in range(16)]
    slots += [(code, 0.85, 1, F_HIGH[code]) for code in reversed(range(16))]
    if not core:
        slots += [(8, VDD / 2 - 0.05, 3, F_BELOW), (8, VDD / 2 + 0.05, 3, F_ABOVE), (0, 0.0, 1, F_ZERO)]
    return slots


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<18}" for name in names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")


def clock_points(first_rise, period, count):
    points = []
    for index in range(count):
        rise = first_rise + index * period
        points += [(rise - RISE / 2, 0.0), (rise + RISE / 2, VDD),
                   (rise + period / 2 - FALL / 2, VDD), (rise + period / 2 + FALL / 2, 0.0)]
    return points


def write_run(run_dir, core=False, slot_edit=None):
    """Slots 30 ns apart, each with a clock at its frequency from 3 ns after its start.

    The output starts with two 60 MHz periods from FIRST_EDGE, and the supply
    currents hold their figures only over the below-mid-rail slot's periods.
    """
    slots = schedule(core)
    starts, stops, points = [], [], [(0.0, 0.0)] + clock_points(FIRST_EDGE, 1 / 60e6, 2)
    start = 90e-9
    window = None
    for index, (code, level, periods, frequency) in enumerate(slots):
        period = 1 / frequency
        stop = start + 3e-9 + (periods + 0.5) * period
        first = start + 3e-9 + RISE
        points += clock_points(first, period, periods + 1)
        if index == len(slots) - 3 and not core:
            window = (first, first + periods * period)
        starts.append(start)
        stops.append(stop)
        start = stop + 30e-9
    end = start
    times, values = zip(*points)
    corners = list(times) + ([window[0] - 0.3e-9, window[0] - 0.2e-9, window[1] + 0.2e-9, window[1] + 0.3e-9]
                             if window else [])
    grid = np.unique(np.round(np.concatenate([corners, np.linspace(0, end, 4001)]), 15))
    trace = {"time": grid, "out": np.interp(grid, times, values)}
    if not core:
        trace["enable"] = np.interp(grid, [0, EN_RISE - 0.5e-9, EN_RISE + 0.5e-9], [0, 0, VDD])
        steps = [0, window[0] - 0.3e-9, window[0] - 0.2e-9, window[1] + 0.2e-9, window[1] + 0.3e-9, end]
        for name, inside, outside in (("i_core", CORE_UA, 3 * CORE_UA), ("i_buffer", BUFFER_UA, BUFFER_UA / 2),
                                      ("i_bias", BIAS_UA, 2 * BIAS_UA)):
            levels = [outside, outside, inside, inside, outside, outside]
            trace[name] = np.interp(grid, steps, levels) * 1e-6
    write_table(run_dir / "vco_bands_trace.txt", trace)

    table = {"slot": np.arange(len(slots)), "table_code": [slot[0] for slot in slots],
             "table_vctrl": [slot[1] for slot in slots], "table_start": starts, "table_stop": stops,
             "table_periods": [slot[2] for slot in slots]}
    if slot_edit:
        slot_edit(table)
    write_table(run_dir / "vco_bands_slots.txt", table)
    if not core:
        write_table(run_dir / "vco_bands_stages.txt", {"stage": np.arange(5), "capacitance": STAGE_CAPS})


def run_post(run_dir, vdd="1.2", core=False):
    return post_figures("vco_bands_post.py", run_dir, vdd, args=["core"] if core else [])


# FIGURES

def test_every_figure_has_its_known_value(tmp_path):
    write_run(tmp_path)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == set(EXPECTED)
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-4), name


def test_core_prints_the_band_figures_alone(tmp_path):
    write_run(tmp_path, core=True)
    result, figures = run_post(tmp_path, core=True)
    assert result.returncode == 0, result.stderr
    assert set(figures) == set(CORE_FIGURES)
    for name in CORE_FIGURES:
        assert figures[name] == pytest.approx(EXPECTED[name], rel=1e-5), name
    assert "band 15: 240 to 305 MHz" in result.stdout


def test_full_run_read_as_core_fails(tmp_path):
    write_run(tmp_path)
    result, figures = run_post(tmp_path, core=True)
    assert result.returncode != 0
    assert figures == {}


def test_gain_slots_follow_the_supply(tmp_path):
    write_run(tmp_path)
    result, figures = run_post(tmp_path, vdd="1.08")
    assert result.returncode != 0
    assert figures == {}
    assert "slot 32" in result.stderr


def swap_gain_slots(table):
    table["table_vctrl"][32], table["table_vctrl"][33] = table["table_vctrl"][33], table["table_vctrl"][32]


def swap_band_ends(table):
    table["table_vctrl"][0], table["table_vctrl"][16] = table["table_vctrl"][16], table["table_vctrl"][0]


def short_slot(table):
    table["table_stop"][20] = table["table_start"][20] + 4e-9


def one_period_in_gain_slot(table):
    table["table_periods"][33] = 1


@pytest.mark.parametrize("edit", [swap_gain_slots, swap_band_ends, short_slot, one_period_in_gain_slot])
def test_a_changed_schedule_fails(tmp_path, edit):
    write_run(tmp_path, slot_edit=edit)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "vco_bands_post" in result.stderr


def garble(path):
    lines = path.read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("e", "eO", 1)
    path.write_text("".join(lines))


def test_an_inverted_output_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "vco_bands_trace.txt"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    path.write_text(lines[0] + "\n" + "".join(
        f"{row[0]} {VDD - float(row[1]): .10e} {' '.join(row[2:])}\n" for row in rows))
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}


@pytest.mark.parametrize("name", ["vco_bands_trace.txt", "vco_bands_slots.txt", "vco_bands_stages.txt"])
@pytest.mark.parametrize("how", ["missing", "empty", "truncated", "garbled"])
def test_a_bad_record_fails(tmp_path, name, how):
    write_run(tmp_path)
    if how == "garbled":
        garble(tmp_path / name)
    else:
        spoil(tmp_path / name, how)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "vco_bands_post" in result.stderr


def test_a_trace_that_stops_early_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "vco_bands_trace.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:len(lines) * 9 // 10]))
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}


def test_missing_environment_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/vco_bands_post.py"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
