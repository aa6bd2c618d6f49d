#!/usr/bin/env python3
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TEMPLATE = HERE.parent / ("candidate/" + __import__("os").environ.get("TEMPLATE", "bias_headroom_template.spice"))
SHEET = {"rppd": 260, "rhigh": 1360}


def write(name, hpw, hpl, hnw, hnl, rtype, rl, boost, finger=2.0):
    ohms = SHEET[rtype] * rl / 0.5
    text = TEMPLATE.read_text().format(
        hpw=f"{hpw:g}u", hpl=f"{hpl:g}u", hpng=max(1, round(hpw / finger)), hnw=f"{hnw:g}u", hnl=f"{hnl:g}u",
        hnng=max(1, round(hnw / finger)), rtype=rtype, rl=f"{rl:g}u", rohms=f"about {ohms / 1e3:.0f} kohm",
        bw=f"{boost:g}u", bng=max(1, round(boost)), bratio=f"{boost:g}:1")
    path = HERE / f"{name}.spice"
    path.write_text(f"* Written by sizing/headroom.py from {TEMPLATE.relative_to(HERE.parent)}\n" + text)
    return path


if __name__ == "__main__":
    name, hpw, hpl, hnw, hnl, rtype, rl, boost = sys.argv[1:9]
    print(write(name, float(hpw), float(hpl), float(hnw), float(hnl), rtype, float(rl), float(boost)))
