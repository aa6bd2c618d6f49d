#!/usr/bin/env python3
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
TEMPLATE = HERE.parent / "candidate/bias_template.spice"


def write(name, length, dwidth, uwidth, fwidth, finger=2.0):
    ohms = 260 * float(length) / 1.0
    text = TEMPLATE.read_text().format(
        length=f"{length}u", ohms=f"about {ohms / 1e3:.0f} kohm", drop=f"{ohms * 1e-6 * 1e3:.0f} mV",
        dwidth=f"{dwidth}u", dfingers=round(dwidth / finger), uwidth=f"{uwidth}u", ufingers=round(uwidth / finger),
        fwidth=f"{fwidth}u", ffingers=round(fwidth / finger))
    path = HERE / f"{name}.spice"
    path.write_text(f"* Written by sizing/variant.py from {TEMPLATE.relative_to(HERE.parent)}\n" + text)
    return path


if __name__ == "__main__":
    print(write(sys.argv[1], *[float(x) for x in sys.argv[2:]]))
