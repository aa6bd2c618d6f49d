#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from shale_lock import measure  # noqa: E402

REFERENCE_PERIOD = 100e-9
WINDOW = 8 * REFERENCE_PERIOD
SETTLED = 5e-12
LONGEST_CLOSED = 3.5e-6

# The deck stops on the first time point after its check, and pfd_en crosses
# half supply one kit buffer after its source, so the run's end may sit a few
# tens of ps either side of the bounds below.
SLACK = 1e-9


def window_phase(t, ref, fb, level, start, stop):
    """Mean ref-to-fb time in one window, or None unless it holds 8 edges of each."""
    for trace in (ref, fb):
        edges = measure.crossings(t, trace, level, "rise")
        if len(edges[(edges >= start) & (edges <= stop)]) != 8:
            return None
    return measure.phase_offset(t, ref, fb, level, start, stop)


def figures(run_dir, vdd):
    wave = measure.read_columns(run_dir / "pll_locked_window.txt", ["ref", "fb", "vctrl", "pfd_en"])
    t = wave["time"]
    level = vdd / 2

    # CLOSED-LOOP SPAN
    closing = measure.first_crossing(t, wave["pfd_en"], level, "rise")
    end = float(t[-1])
    closed = end - closing
    if closed < 2 * WINDOW - SLACK:
        raise measure.MeasureError(f"the run ends {closed * 1e6:.4g} us after closing, "
                                   f"short of two {WINDOW * 1e9:.0f} ns windows")
    if closed > LONGEST_CLOSED + SLACK:
        raise measure.MeasureError(f"the run ends {closed * 1e6:.4g} us after closing, "
                                   f"beyond {LONGEST_CLOSED * 1e6:g} us")

    # LAST TWO WINDOWS
    middle = end - WINDOW
    previous = window_phase(t, wave["ref"], wave["fb"], level, middle - WINDOW, middle)
    last = window_phase(t, wave["ref"], wave["fb"], level, middle, end)

    result = {}
    if previous is not None and last is not None:
        move = abs(last - previous)
        if move < SETTLED:
            result["spo_ps"] = abs(last) * 1e12
        result["spo_step_ps"] = move * 1e12
    result["vctrl_v"] = measure.window_mean(t, wave["vctrl"], middle, end)
    result["closed_us"] = closed * 1e6
    return result


def main():
    try:
        run_dir, vdd = measure.signoff_run()
        result = figures(run_dir, vdd)
    except measure.MeasureError as error:
        sys.exit(f"pll_locked_post: {error}")

    if "spo_ps" not in result:
        print("pll_locked_post: the mean phase did not settle, so spo_ps is not given")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
