#!/usr/bin/env python3
import json
import sys
from pathlib import Path

OUT = Path(__file__).resolve().parents[2] / "build" / "vco_drift"


def fmt(value, digits=1):
    return "n/a" if value is None else f"{value:.{digits}f}"


def design_table(name):
    result = json.loads((OUT / f"{name}.json").read_text())
    print(f"### {name}\n")
    print("| Corner | Band | vctrl lock (V) | f lock span (MHz) | Drift room (C) | Supply (MHz/V) | "
          "Band 0 at 0.35 V | Band 15 at 0.85 V | Overlap | Step room (MHz) | Stage cap (fF) | Bias (uA) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner, figures in result.items():
        print(f"| {corner} | {figures['band']} | {figures['vlock']:.3f} | {figures['f_lock_span_mhz']:.2f} | "
              f"{fmt(figures['drift_room_c'])} | {fmt(figures['supply_mhz_per_v'])} | "
              f"{figures['band_low_mhz']:.1f} | {figures['band_high_mhz']:.1f} | {figures['overlap_min']:.2f} | "
              f"{figures['step_room_mhz']:.2f} | {figures['stage_cap_min_ff']:.1f} | {figures['i_bias_ua']:.1f} |")
    print()
    for corner, figures in result.items():
        rows = figures["rows"]
        print(f"{corner}: " + ", ".join(f"{r['temp']:g} C {r['f_low_mhz']:.1f}/{r['f_lock_mhz']:.1f}/"
                                        f"{r['f_high_mhz']:.1f}" for r in rows))
    print()


if __name__ == "__main__":
    for name in sys.argv[1:]:
        design_table(name)
