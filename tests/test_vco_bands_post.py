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

# Drift runs at tt, 27 C toward -40 C in six steps of 11.17 C. Mid-rail sits
# 52% up each band's span, so the search keeps band 6 (161.12 MHz) over band 5
# (148.6 MHz), and 160 MHz lies at 0.5904 V between 0.35 and 0.6 V. The ring
# runs 0.12% a degree slower as it cools, and the clock falls 20 MHz/V with
# the supply.
CORNER_C = 27.0
F_MID = F_LOW + 0.52 * (F_HIGH - F_LOW)
BAND = 6
VLOCK = 0.35 + (160e6 - F_LOW[BAND]) / (F_MID[BAND] - F_LOW[BAND]) * (VDD / 2 - 0.35)
F_LOCK = 160.3e6
SLOPE = -20e6
DRIFT_PER_C = 0.0012
PROBE_PER_C = -0.5e-3
STEP_C = -67 / 6
EXPECTED.update({
    "drift_band": BAND,
    "drift_vlock_v": VLOCK,
    "drift_f_lock_mhz": 160.3,
    "drift_room_c": 67.0,
    "drift_end_c": -40.0,
    "ring_drift_pct": -67 * 0.12,
    "supply_mhz_per_v": 20.0,
    "supply_slope_mhz_per_v": -20.0,
})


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
        write_drift(run_dir)


def write_clock_run(run_dir, name, slots, probe, temperature):
    """Slots of (frequency, periods), 12 ns apart after a 25 ns start, in a wrdata trace and a slot table."""
    starts, stops, points = [], [], [(0.0, 0.0)]
    start = 25e-9
    for frequency, periods in slots:
        period = 1 / frequency
        first = start + 2e-9 + RISE
        points += clock_points(first, period, periods + 1)
        starts.append(start)
        stops.append(start + 2e-9 + (periods + 0.6) * period)
        start = stops[-1] + 12e-9
    times, values = zip(*points)
    grid = np.unique(np.round(np.concatenate([times, np.linspace(0, start, 2001)]), 15))
    write_table(run_dir / f"{name}.txt", {"time": grid, "out": np.interp(grid, times, values),
                                          "probe": np.full(len(grid), probe),
                                          "temperature": np.full(len(grid), temperature)})
    return starts, stops


def write_drift(run_dir, drift_per_c=DRIFT_PER_C, measured=1, split=0.0, run_edit=None, summary_edit=None):
    """The drift runs that the deck makes for the synthetic band table, stepping until 160 MHz is out of reach."""
    def scale(delta):
        return 1 + drift_per_c * delta

    first, final = 3, 9
    runs = [(0, [(code, VDD / 2, VDD, 1, F_MID[code]) for code in range(first, final + 1)], CORNER_C)]
    runs.append((1, [(BAND, 0.35, VDD, 1, F_LOW[BAND]), (BAND, 0.85, VDD, 1, F_HIGH[BAND]),
                     (BAND, VLOCK, VDD, 3, F_LOCK), (BAND, VLOCK, VDD - 0.05, 3, F_LOCK - 0.05 * SLOPE),
                     (BAND, VLOCK, VDD + 0.05, 3, F_LOCK + 0.05 * SLOPE)], CORNER_C))
    for step in range(1, 7):
        delta = step * STEP_C
        slots = [(BAND, 0.35, VDD, 1, F_LOW[BAND] * scale(delta)), (BAND, 0.85, VDD, 1, F_HIGH[BAND] * scale(delta))]
        if step == 6:
            slots.append((0, 0.0, VDD, 1, F_ZERO * scale(delta)))
        runs.append((2, slots, CORNER_C + delta))
        if not slots[0][4] <= 160e6 <= slots[1][4]:
            if step < 6:
                runs.append((3, [(0, 0.0, VDD, 1, F_ZERO * scale(-67))], -40.0))
            break
    if run_edit:
        runs = run_edit(runs)
    if measured:
        for index, (stage, slots, temperature) in enumerate(runs, start=1):
            name = f"vco_bands_drift{index}"
            starts, stops = write_clock_run(run_dir, name, [(slot[4], slot[3]) for slot in slots],
                                            0.4 + PROBE_PER_C * (temperature - CORNER_C), temperature)
            write_table(run_dir / f"{name}_slots.txt", {
                "slot": np.arange(len(slots)), "table_stage": [stage] * len(slots),
                "table_code": [slot[0] for slot in slots], "table_vctrl": [slot[1] for slot in slots],
                "table_vdd": [slot[2] for slot in slots], "table_start": starts, "table_stop": stops,
                "table_periods": [slot[3] for slot in slots]})
    summary = {"summary": [0], "drift_measured": [measured], "drift_probe_split": [split],
               "drift_band": [BAND if measured else -1], "drift_vlock": [VLOCK if measured else 0],
               "drift_runs": [len(runs) if measured else 0]}
    if summary_edit:
        summary_edit(summary)
    write_table(run_dir / "vco_bands_drift.txt", summary)
    return runs


def run_post(run_dir, vdd="1.2", core=False, seed=""):
    return post_figures("vco_bands_post.py", run_dir, vdd, args=["core"] if core else [],
                        extra_env={"SIGNOFF_TEMP": str(CORNER_C), "SIGNOFF_SEED": seed})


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


def run_with_bad_record(run_dir, name, how):
    write_run(run_dir)
    if how == "garbled":
        garble(run_dir / name)
    else:
        spoil(run_dir / name, how)
    return run_post(run_dir)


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
    result, figures = run_with_bad_record(tmp_path, name, how)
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


# DRIFT AND SUPPLY

def test_drift_stops_at_the_first_step_out_of_reach(tmp_path):
    write_run(tmp_path)
    runs = write_drift(tmp_path, drift_per_c=0.003)
    assert [run[0] for run in runs] == [0, 1, 2, 2, 2, 2, 2, 3]
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["drift_room_c"] == pytest.approx(4 * 67 / 6)
    assert figures["ring_drift_pct"] == pytest.approx(-67 * 0.3)


def test_supply_slope_keeps_its_sign(tmp_path):
    write_run(tmp_path)
    result, figures = run_post(tmp_path, vdd="1.2")
    assert figures["supply_slope_mhz_per_v"] == pytest.approx(-20.0, rel=1e-4)
    assert figures["supply_mhz_per_v"] == pytest.approx(20.0, rel=1e-4)


def test_a_sample_without_drift_runs_passes(tmp_path):
    write_run(tmp_path)
    write_drift(tmp_path, measured=0, split=2e-3)
    result, figures = run_post(tmp_path, seed="3")
    assert result.returncode == 0, result.stderr
    assert "drift_room_c" not in figures
    assert figures["overlap_min"] == pytest.approx(38 / 50, rel=1e-5)


DRIFT_FIGURES = {name for name in EXPECTED if name.startswith(("drift_", "ring_drift", "supply_"))}


def assert_drift_failed(result, figures, says="no drift figures"):
    """The band figures stand, the drift figures are missing and the reason is printed."""
    assert result.returncode == 0, result.stderr
    assert set(figures) == set(EXPECTED) - DRIFT_FIGURES
    assert says in result.stderr


@pytest.mark.parametrize("split, seed", [(2e-3, ""), (0.0, "3")])
def test_drift_runs_skipped_where_they_belong_fails(tmp_path, split, seed):
    write_run(tmp_path)
    write_drift(tmp_path, measured=0, split=split)
    result, figures = run_post(tmp_path, seed=seed)
    assert_drift_failed(result, figures, "skipped the drift runs")


def other_band(summary):
    summary["drift_band"] = [BAND + 1]


def stop_one_step_early(runs):
    return runs[:-1]


def warm_instead(runs):
    return [(stage, slots, 2 * CORNER_C - temperature if stage >= 2 else temperature)
            for stage, slots, temperature in runs]


def supply_points_swapped(runs):
    stage, slots, temperature = runs[1]
    slots = slots[:3] + [slots[4], slots[3]]
    return [runs[0], (stage, slots, temperature)] + runs[2:]


def corner_run_off_the_table(runs):
    stage, slots, temperature = runs[1]
    code, level, supply, periods, frequency = slots[0]
    slots = [(code, level, supply, periods, frequency * 1.011)] + slots[1:]
    return [runs[0], (stage, slots, temperature)] + runs[2:]


@pytest.mark.parametrize("edit", [stop_one_step_early, warm_instead, supply_points_swapped,
                                  corner_run_off_the_table])
def test_a_changed_drift_run_fails(tmp_path, edit):
    write_run(tmp_path)
    write_drift(tmp_path, run_edit=edit)
    result, figures = run_post(tmp_path)
    assert_drift_failed(result, figures)


def test_a_band_other_than_the_search_fails(tmp_path):
    write_run(tmp_path)
    write_drift(tmp_path, summary_edit=other_band)
    result, figures = run_post(tmp_path)
    assert_drift_failed(result, figures, "search picks 6")


def test_a_temperature_that_did_not_reach_the_models_fails(tmp_path):
    write_run(tmp_path)
    write_drift(tmp_path)
    for path in tmp_path.glob("vco_bands_drift[0-9]*.txt"):
        if "slots" not in path.name:
            lines = path.read_text().splitlines()
            header = lines[0].split()
            column = header.index("probe")
            rows = [line.split() for line in lines[1:]]
            for row in rows:
                row[column] = f"{0.4: .10e}"
            path.write_text(lines[0] + "\n" + "".join(" ".join(row) + "\n" for row in rows))
    result, figures = run_post(tmp_path)
    assert_drift_failed(result, figures, "probe diode")


@pytest.mark.parametrize("name", ["vco_bands_drift.txt", "vco_bands_drift3.txt", "vco_bands_drift2_slots.txt"])
@pytest.mark.parametrize("how", ["missing", "truncated", "garbled"])
def test_a_bad_drift_record_fails(tmp_path, name, how):
    result, figures = run_with_bad_record(tmp_path, name, how)
    assert_drift_failed(result, figures)
