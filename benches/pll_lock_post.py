#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from shale_lock import measure  # noqa: E402

TARGET_PERIOD = 6.25e-9
SETTLE = 3e-6  # window end after lock first rises
DEADLINE = 15e-6  # latest window end after en
WINDOW = 800e-9  # 8 reference periods
# The routed logic's current at 160 MHz from the flow's power report, which `make` builds
LOGIC_POWER = Path(os.environ.get("SHALE_LOCK_LOGIC_POWER",
                                  Path(__file__).resolve().parent.parent / "build/flow/logic_power.txt"))


def logic_current_ua(path=LOGIC_POWER):
    """The calibration logic's supply current from the flow's power report."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file; `make flow` writes it")
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        if value:
            values[name.strip()] = value.strip()
    try:
        current = float(values["logic_idd_ua"])
    except (KeyError, ValueError):
        raise measure.MeasureError(f"{path}: no logic_idd_ua figure") from None
    if not 0 < current < 1e4:
        raise measure.MeasureError(f"{path}: logic_idd_ua {current} is not a current in uA")
    return current


def band_code(t, band, at):
    """Band code at a time, from the band pins' levels over vdd."""
    code = float(np.interp(at, t, band))
    if abs(code - round(code)) > 0.1 or not 0 <= round(code) <= 15:
        raise measure.MeasureError(f"band pins do not read as a code at {at:.6g} s ({code:.3f})")
    return round(code)


def figures(run_dir, vdd):
    level = vdd / 2
    slow = measure.read_columns(run_dir / "pll_lock_slow.txt", ["en", "lock", "band"])
    window = measure.read_columns(run_dir / "pll_lock_window.txt",
                                  ["ref", "fb", "clk", "vctrl", "idd"])

    # 8 reference periods ending 3 us after lock rises or 15 us after en
    stop = measure.figure_window_end(slow["time"], slow["en"], slow["lock"], level,
                                     SETTLE, DEADLINE)
    start = stop - WINDOW
    t = window["time"]
    lock = measure.lock_time(slow["time"], slow["en"], slow["lock"], level, until=stop)

    period = measure.mean_period(t, window["clk"], level, start, stop)
    result = {"period_error_pct": abs(period - TARGET_PERIOD) / TARGET_PERIOD * 100,
              "window_end_us": stop * 1e6,
              "band_code": band_code(slow["time"], slow["band"], stop)}

    # An open or unlocked loop gives no lock figures, so their rows fail
    if lock is None:
        return result
    offset = measure.phase_offset(t, window["ref"], window["fb"], level, start, stop)
    idd_transistors_ua = measure.window_mean(t, window["idd"], start, stop) * 1e6
    idd_logic_ua = logic_current_ua()
    result.update({
        "lock_time_us": lock * 1e6,
        "vctrl_v": measure.window_mean(t, window["vctrl"], start, stop),
        "ripple_mv": measure.peak_to_peak(t, window["vctrl"], start, stop) * 1e3,
        "spo_ps": abs(offset) * 1e12,
        "idd_transistors_ua": idd_transistors_ua,
        "idd_logic_ua": idd_logic_ua,
        "idd_ua": idd_transistors_ua + idd_logic_ua,
    })
    return result


def main():
    try:
        run_dir, vdd = measure.signoff_run()
        result = figures(run_dir, vdd)
    except measure.MeasureError as error:
        sys.exit(f"pll_lock_post: {error}")

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if "lock_time_us" not in result:
        print("note: lock is low at the window's end, so no lock figure has a value")
    else:
        print(f"note: idd_logic_ua is the routed logic's current at 160 MHz from the flow's power "
              f"report ({LOGIC_POWER}), not simulated in this run")


if __name__ == "__main__":
    main()
