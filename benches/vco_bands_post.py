#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from shale_lock import measure  # noqa: E402

BANDS = 16
VCTRL_LOW = 0.35
VCTRL_HIGH = 0.85
GAIN_CODE = 8
GAIN_OFFSET = 0.05  # either side of mid-rail
ROOM_V = 0.14  # vctrl room either side of mid-rail for half a band step
STAGES = 5

SLOTS = "vco_bands_slots.txt"
TRACE = "vco_bands_trace.txt"
STAGE_CAPS = "vco_bands_stages.txt"

TARGET_HZ = 160e6  # N = 16 at 10 MHz
SUPPLY_OFFSET = 0.05
DRIFT = "vco_bands_drift.txt"
DRIFT_RUN = "vco_bands_drift{}.txt"
DRIFT_SLOTS = "vco_bands_drift{}_slots.txt"
# A drift run against the band table at the same point. The two reach it from
# different steps (vctrl against code), which left 0.63% at fast.
SAME_POINT = 0.01
LOCK_MISS = 0.01  # the locked point's frequency against the target
LOCK_VCTRL_MISS = 0.002  # V, the deck's locked vctrl against this script's
TEMPERATURE_MISS = 0.01  # C, read back through a behavioural source


def expected_slots(vdd, core):
    """(code, vctrl, periods) of every slot, as both decks schedule them."""
    slots = [(code, VCTRL_LOW, 1) for code in range(BANDS)]
    slots += [(code, VCTRL_HIGH, 1) for code in reversed(range(BANDS))]
    if not core:
        slots += [(GAIN_CODE, vdd / 2 - GAIN_OFFSET, 3), (GAIN_CODE, vdd / 2 + GAIN_OFFSET, 3), (0, 0.0, 1)]
    return slots


def read_slots(run_dir, vdd, core):
    names = ["table_code", "table_vctrl", "table_start", "table_stop", "table_periods"]
    table = measure.read_columns(run_dir / SLOTS, names, scale="slot")
    expected = expected_slots(vdd, core)
    if len(table["slot"]) != len(expected):
        raise measure.MeasureError(f"{SLOTS}: {len(table['slot'])} slots, expected {len(expected)}")
    for index, (code, level, periods) in enumerate(expected):
        written = tuple(table[name][index] for name in ["slot"] + names[:2] + names[4:])
        if (written[0] != index or written[1] != code or abs(written[2] - level) > 1e-6
                or written[3] != periods):
            raise measure.MeasureError(f"{SLOTS}: slot {index} holds {written}, "
                                       f"expected code {code} at {level:.3f} V over {periods} periods")
    return table


def read_drift_run(run_dir, index, vdd):
    """Slots, their frequencies, the temperature and the probe diode's voltage of one drift run."""
    names = ["table_stage", "table_code", "table_vctrl", "table_vdd", "table_start", "table_stop", "table_periods"]
    slots = measure.read_columns(run_dir / DRIFT_SLOTS.format(index), names, scale="slot", least_rows=1)
    trace = measure.read_columns(run_dir / DRIFT_RUN.format(index), ["out", "probe", "temperature"])
    stages = set(slots["table_stage"])
    if len(stages) != 1:
        raise measure.MeasureError(f"drift run {index} mixes stages {sorted(stages)}")
    rises = measure.crossings(trace["time"], trace["out"], vdd / 2, "rise")
    frequencies = [measure.slot_frequency(rises, start, stop, int(periods))
                   for start, stop, periods in zip(slots["table_start"], slots["table_stop"], slots["table_periods"])]
    return {"stage": int(stages.pop()), "code": slots["table_code"].astype(int), "vctrl": slots["table_vctrl"],
            "vdd": slots["table_vdd"], "frequency": np.array(frequencies),
            "temperature": float(trace["temperature"][0]), "probe": float(trace["probe"][0])}


def drift_figures(run_dir, vdd, corner, f_low, f_high, f_floor, nominal):
    """Drift room, ring drift and supply sensitivity at the band the search picks.

    Returns {} for a mismatch sample, whose deck skips the drift runs. Every
    choice that the deck made is checked against this script's own.
    """
    names = ["drift_measured", "drift_probe_split", "drift_band", "drift_vlock", "drift_runs"]
    summary = {name: float(value[0]) for name, value in
               measure.read_columns(run_dir / DRIFT, names, scale="summary", least_rows=1).items() if name in names}
    if not summary["drift_measured"]:
        if nominal or summary["drift_probe_split"] == 0:
            raise measure.MeasureError("the deck skipped the drift runs in a nominal run")
        return {}

    runs = [read_drift_run(run_dir, index, vdd) for index in range(1, int(summary["drift_runs"]) + 1)]
    if [run["stage"] for run in runs[:2]] != [0, 1]:
        raise measure.MeasureError(f"drift runs start with stages {[run['stage'] for run in runs[:2]]}, expected 0 and 1")
    level = vdd / 2

    # Band and locked point at the corner
    mid, corner_run = runs[0], runs[1]
    if np.any(np.abs(mid["vctrl"] - level) > 1e-6):
        raise measure.MeasureError("the mid-rail counts are not at mid-rail")
    f_mid = dict(zip(mid["code"].tolist(), mid["frequency"]))
    band = measure.search_band(f_mid, f_low, f_high, TARGET_HZ)
    if band != int(summary["drift_band"]):
        raise measure.MeasureError(f"the deck ran band {int(summary['drift_band'])}, the search picks {band}")
    vlock = measure.lock_vctrl([(VCTRL_LOW, f_low[band]), (level, f_mid[band]), (VCTRL_HIGH, f_high[band])], TARGET_HZ)
    expected = [(band, VCTRL_LOW, vdd), (band, VCTRL_HIGH, vdd), (band, vlock, vdd),
                (band, vlock, vdd - SUPPLY_OFFSET), (band, vlock, vdd + SUPPLY_OFFSET)]
    written = list(zip(corner_run["code"], corner_run["vctrl"], corner_run["vdd"]))
    if len(written) != len(expected) or any(
            code != want[0] or abs(level_v - want[1]) > LOCK_VCTRL_MISS or abs(supply - want[2]) > 1e-6
            for (code, level_v, supply), want in zip(written, expected)):
        raise measure.MeasureError(f"the corner's drift run holds {written}, expected {expected}")
    f_ends = corner_run["frequency"][:2]
    for found, table in zip(f_ends, (f_low[band], f_high[band])):
        if abs(found / table - 1) > SAME_POINT:
            raise measure.MeasureError(f"the drift run reads band {band} at {found / 1e6:.4f} MHz, "
                                       f"the band table {table / 1e6:.4f} MHz")
    f_lock, f_minus, f_plus = corner_run["frequency"][2:5]
    if abs(f_lock / TARGET_HZ - 1) > LOCK_MISS:
        raise measure.MeasureError(f"the locked point runs at {f_lock / 1e6:.4f} MHz")
    slope = measure.control_gain(f_minus, vdd - SUPPLY_OFFSET, f_plus, vdd + SUPPLY_OFFSET)

    # Temperature steps
    end, steps, step = measure.drift_plan(corner)
    stepped = [run for run in runs[1:] if run["stage"] in (1, 2)]
    floor = [run for run in runs if run["stage"] == 3]
    if [run["stage"] for run in runs] != [0, 1] + [2] * (len(stepped) - 1) + [3] * len(floor) or len(floor) > 1:
        raise measure.MeasureError(f"drift runs of stages {[run['stage'] for run in runs]}")
    temperatures = [corner + index * step for index in range(len(stepped))]
    for run, temperature in zip(stepped + floor, temperatures + [end] * len(floor)):
        if abs(run["temperature"] - temperature) > TEMPERATURE_MISS:
            raise measure.MeasureError(f"a drift run ran at {run['temperature']:g} C, planned {temperature:g} C")
        if list(run["code"][:2]) != [band, band] and run["stage"] != 3:
            raise measure.MeasureError(f"a drift run at {temperature:g} C holds codes {list(run['code'])}")
    reach = [measure.reachable(run["frequency"][0], run["frequency"][1], TARGET_HZ) for run in stepped]
    if len(stepped) - 1 > steps or not all(reach[:-1]) or (len(stepped) - 1 < steps and reach[-1]):
        raise measure.MeasureError(f"the deck stepped {len(stepped) - 1} of {steps} steps with reach {reach}")
    measure.temperature_moved([run["temperature"] for run in runs[1:]], [run["probe"] for run in runs[1:]])

    # Floor alone at the far end
    last = (floor or stepped)[-1]
    slot = len(last["code"]) - 1
    if last["code"][slot] != 0 or abs(last["vctrl"][slot]) > 1e-6 or abs(last["temperature"] - end) > TEMPERATURE_MISS:
        raise measure.MeasureError("no run holds the floor alone at the far end of the range")

    return {"drift_band": band,
            "drift_vlock_v": vlock,
            "drift_f_lock_mhz": f_lock / 1e6,
            "drift_room_c": measure.drift_room(reach, step),
            "drift_end_c": end,
            "ring_drift_pct": measure.relative_change_pct(f_floor, last["frequency"][slot]),
            "supply_mhz_per_v": abs(slope) / 1e6,
            "supply_slope_mhz_per_v": slope / 1e6}


def figures(run_dir, vdd, core=False, corner=None, nominal=True):
    level = vdd / 2
    slots = read_slots(run_dir, vdd, core)
    names = ["out"] if core else ["out", "enable", "i_core", "i_buffer", "i_bias"]
    trace = measure.read_columns(run_dir / TRACE, names)
    t = trace["time"]
    rises = measure.crossings(t, trace["out"], level, "rise")

    # Whole periods in every slot
    frequencies = []
    for start, stop, periods in zip(slots["table_start"], slots["table_stop"], slots["table_periods"]):
        frequencies.append(measure.slot_frequency(rises, start, stop, int(periods)))
    frequencies = np.array(frequencies)

    f_low, f_high = measure.band_ends(slots["table_code"], slots["table_vctrl"], frequencies,
                                      VCTRL_LOW, VCTRL_HIGH, BANDS)
    result = {"coverage_low_mhz": f_low[0] / 1e6,
              "coverage_high_mhz": f_high[-1] / 1e6,
              "overlap_min": measure.band_overlap(f_low, f_high, BANDS)}
    bands = [(f_low[code] / 1e6, f_high[code] / 1e6) for code in range(BANDS)]
    if core:
        return result, bands

    # Gain at mid-rail and the band step it covers
    below, above, zero = len(frequencies) - 3, len(frequencies) - 2, len(frequencies) - 1
    step_max = measure.band_step_max(f_low, f_high)
    gain = measure.control_gain(frequencies[below], slots["table_vctrl"][below],
                                frequencies[above], slots["table_vctrl"][above])
    room, room_left = measure.step_room(gain, step_max, ROOM_V)

    # Node capacitance from the small-signal runs
    stages = measure.read_columns(run_dir / STAGE_CAPS, ["capacitance"], scale="stage")
    if list(stages["stage"]) != list(range(STAGES)):
        raise measure.MeasureError(f"{STAGE_CAPS}: stages {list(stages['stage'])}, expected 0 to {STAGES - 1}")

    # Currents and edges over the periods below mid-rail
    first, last = measure.whole_periods(rises, slots["table_start"][below], slots["table_stop"][below],
                                        int(slots["table_periods"][below]))
    rise, fall = measure.transition_times(t, trace["out"], vdd, first, last)
    startup = measure.startup_time(t, trace["enable"], trace["out"], level, slots["table_start"][0])

    result.update({
        "band_step_max_mhz": step_max / 1e6,
        "step_room_mhz": room / 1e6,
        "step_room_left_mhz": room_left / 1e6,
        "kvco_mhz_per_v": gain / 1e6,
        "stage_cap_min_ff": measure.least_capacitance(stages["capacitance"], STAGES) * 1e15,
        "startup_ns": startup * 1e9,
        "f_vctrl0_mhz": frequencies[zero] / 1e6,
        "f_mid_mhz": measure.frequency_at(frequencies[below], slots["table_vctrl"][below], frequencies[above],
                                          slots["table_vctrl"][above], level) / 1e6,
        "vco_core_ua": measure.window_mean(t, trace["i_core"], first, last) * 1e6,
        "out_buffer_ua": measure.window_mean(t, trace["i_buffer"], first, last) * 1e6,
        "bias_ua": measure.window_mean(t, trace["i_bias"], first, last) * 1e6,
        "clk_out_rise_ps": rise * 1e12,
        "clk_out_fall_ps": fall * 1e12,
    })
    # A drift run that cannot give its figures leaves the band figures standing,
    # and the drift rows then fail as not measured.
    try:
        result.update(drift_figures(run_dir, vdd, corner, f_low, f_high, frequencies[zero], nominal))
    except measure.MeasureError as error:
        print(f"vco_bands_post: no drift figures: {error}", file=sys.stderr)
    return result, bands


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["core"]):
        sys.exit("usage: vco_bands_post.py [core]")
    try:
        run_dir, vdd = measure.signoff_run()
        core = argv == ["core"]
        corner = None if core else measure.signoff_temperature()
        result, bands = figures(run_dir, vdd, core=core, corner=corner,
                                nominal=not os.environ.get("SIGNOFF_SEED"))
    except measure.MeasureError as error:
        sys.exit(f"vco_bands_post: {error}")

    for code, (low, high) in enumerate(bands):
        print(f"band {code}: {low:.7g} to {high:.7g} MHz")
    for name, value in result.items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    main()
