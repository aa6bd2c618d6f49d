#!/usr/bin/env python3
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TEMPLATE = HERE.parent / "candidate/bias_twocell_template.spice"


def write(name, r1l, r2l, b1=1.0, b2=2.0, p0=4.0, dl=8.0, dl2=20.0, shl=673.0, nsl=480.0):
    def kohm(length, sheet=1360):
        return f"about {sheet * length / 0.5 / 1e3:.0f} kohm"
    text = TEMPLATE.read_text().format(
        r1l=f"{r1l:g}u", r1ohms=kohm(r1l, 260), dl2=f"{dl2:g}u", shl=f"{shl:g}u", shohms=kohm(shl, 260), r2l=f"{r2l:g}u", r2ohms=kohm(r2l, 260), nsl=f"{nsl:g}u", nsohms=kohm(nsl, 260), dl=f"{dl:g}u",
        b1w=f"{b1:g}u", b1ng=max(1, round(b1)), b2w=f"{b2:g}u", b2ng=max(1, round(b2)),
        p0w=f"{p0:g}u", p0ng=max(1, round(p0)))
    path = HERE / f"{name}.spice"
    path.write_text(f"* Written by sizing/twocell.py from {TEMPLATE.relative_to(HERE.parent)}\n" + text)
    return path


if __name__ == "__main__":
    print(write(sys.argv[1], *[float(x) for x in sys.argv[2:]]))
