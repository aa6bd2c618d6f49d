#!/usr/bin/env python3
import itertools
import json
from pathlib import Path

import mirror
import twocell

HERE = Path(__file__).resolve().parent

# Wanted change of the DAC unit against the landed bias, from the baseline
# study: supply slope per volt at the corner, change over 62.5 C from the
# corner's temperature, and the unit current ratio allowed.
WANTED = {"ss": {"supply": (-1.55, -1.2), "span": (-15.0, -7.0), "ratio": (0.96, 1.35)},
          "tt": {"supply": (0.1, 0.44), "span": (-99, 99), "ratio": (0.7, 1.3)},
          "ff": {"supply": (0.52, 0.86), "span": (-7.0, 1.5), "ratio": (0.8, 1.2)}}


def baseline():
    path = HERE.parents[2] / "build" / "vco_drift" / "sizing" / "baseline_metrics.json"
    if path.is_file():
        return json.loads(path.read_text())
    rows = mirror.metrics(mirror.ROOT_BIAS, "bias")
    path.write_text(json.dumps(rows))
    return rows


def score(name, base):
    rows = mirror.metrics(HERE / f"{name}.spice", name)
    miss = 0.0
    text = []
    for process, (unit, slope, span, supply) in rows.items():
        b = base[process]
        got = {"supply": slope - b[1], "span": span - b[2], "ratio": unit / b[0]}
        for key, (low, high) in WANTED[process].items():
            miss += max(0, low - got[key], got[key] - high) / (high - low)
        text.append(f"{process} s{got['supply']:+.2f} t{got['span']:+.1f}% r{got['ratio']:.2f}")
    return miss, " ".join(text), rows[process][3] - b[3]


if __name__ == "__main__":
    base = baseline()
    results = []
    for r2l, b2, p0 in ((400, 6, 2.0), (450, 6, 2.0), (400, 6, 2.5)):
        name = f"k_{r2l}_{b2}_{p0}"
        twocell.write(name, 40, r2l, 2, b2, p0, shl=673, nsl=480)
        miss, text, added = score(name, base)
        results.append((miss, name, text))
        print(f"{miss:6.2f} {name:24} {text} added {added:.1f} uA", flush=True)
