#!/usr/bin/env python3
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


def figures(run_dir, vdd, core=False):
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
    return result, bands


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["core"]):
        sys.exit("usage: vco_bands_post.py [core]")
    try:
        run_dir, vdd = measure.signoff_run()
        result, bands = figures(run_dir, vdd, core=argv == ["core"])
    except measure.MeasureError as error:
        sys.exit(f"vco_bands_post: {error}")

    for code, (low, high) in enumerate(bands):
        print(f"band {code}: {low:.7g} to {high:.7g} MHz")
    for name, value in result.items():
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    main()
