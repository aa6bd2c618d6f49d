#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shale_lock import measure  # noqa: E402

WINDOW = 800e-9


def figures(run_dir, vdd):
    wave = measure.read_columns(run_dir / "pll_locked_window.txt", ["ref", "fb", "vctrl"])
    t = wave["time"]
    stop = t[-1]
    start = stop - WINDOW
    offset = measure.phase_offset(t, wave["ref"], wave["fb"], vdd / 2, start, stop)
    return {
        "spo_ps": abs(offset) * 1e12,
        "vctrl_v": measure.window_mean(t, wave["vctrl"], start, stop),
    }


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"pll_locked_post: SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})")

    try:
        result = figures(run_dir, vdd)
    except measure.MeasureError as error:
        sys.exit(f"pll_locked_post: {error}")

    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
