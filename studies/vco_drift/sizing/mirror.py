#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from study import SPICEINIT  # noqa: E402

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

# One dc sweep of temperature a run. The NMOS diode at a fixed 1 uA is the
# check that the sweep moves the models; sweep_check compares it with
# separate runs at the two ends.
DECK = """Mirror sizing, {process}, {vdd} V
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passives}
.option reltol=1e-4
.temp 27
.include {bias}
vsupply vdd 0 {vdd}
ven en 0 {vdd}
iin 0 ibias 10u
xbias ibias en vco_floor vco_unit icp_up icp_dn iamp vdd vss bias
vss vss 0 0
vfloor vco_floor fdiode 0
vunit vco_unit udiode 0
xfdiode fdiode fdiode 0 0 sg13_lv_nmos w=4u l=1u ng=4
xudiode udiode udiode 0 0 sg13_lv_nmos w=2u l=1u ng=2
xupdiode icp_up icp_up vdd vdd sg13_lv_pmos w=2u l=2u
xdndiode icp_dn icp_dn 0 0 sg13_lv_nmos w=1u l=2u
xampdiode iamp iamp 0 0 sg13_lv_nmos w=2u l=1u
icheck 0 check 1u
xcheck check check 0 0 sg13_lv_nmos w=1u l=1u
.control
set num_threads=1
{analysis}
wrdata {out} i(vfloor) i(vunit) v(check) i(vsupply)
.endc
.end
"""


def run(bias, process, vdd, analysis, out):
    deck = DECK.format(models=MODELS, process=process, passives=PASSIVES[process], vdd=vdd,
                       bias=Path(bias).resolve(), analysis=analysis, out=out)
    folder = HERE.parents[2] / "build" / "vco_drift" / "sizing"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{out}.sp"
    path.write_text(deck)
    subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, check=True)
    return np.loadtxt(folder / out)


def sweep(bias, process, vdd, tag):
    data = run(bias, process, vdd, "dc temp -40 85 12.5", f"{tag}_{process}_{vdd:.2f}.txt")
    temps, floor, unit, check, supply = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    return temps, floor * 1e6, unit * 1e6, check, -supply * 1e6


def sweep_check(bias):
    temps, _, unit, check, _ = sweep(bias, "tt", 1.2, "check")
    for index, temp in ((0, -40), (-1, 85)):
        single = run(bias, "tt", 1.2, f"option temp={temp}\nop", f"check_{temp}.txt")
        print(f"{temp} C: diode {check[index]:.5f} V in the sweep, {single[5]:.5f} V alone, "
              f"unit {unit[index]:.4f} uA in the sweep, {single[3] * 1e6:.4f} uA alone")


def main():
    bias = sys.argv[1]
    tag = Path(bias).stem
    if len(sys.argv) > 2 and sys.argv[2] == "check":
        sweep_check(bias)
        return
    if len(sys.argv) > 2 and sys.argv[2] == "compare":
        compare(bias)
        return
    for process, vdd in (("ss", 1.08), ("tt", 1.2), ("ff", 1.32)):
        rows = [sweep(bias, process, v, tag) for v in (vdd - 0.05, vdd, vdd + 0.05)]
        temps, floor, unit, _, supply = rows[1]
        slope = (rows[2][2] - rows[0][2]) / 0.1 / unit
        tc = np.gradient(unit, temps) / unit
        print(f"{process} {vdd} V: floor {floor[0]:.3f} {floor[5]:.3f} {floor[-1]:.3f} uA, "
              f"unit {unit[0]:.3f} {unit[5]:.3f} {unit[-1]:.3f} uA (-40, 22.5, 85 C), "
              f"unit tc {tc[0] * 100:.3f} {tc[5] * 100:.3f} {tc[-1] * 100:.3f} %/K, "
              f"supply {slope[0]:.3f} {slope[5]:.3f} {slope[-1]:.3f} /V, bias supply {supply[5]:.2f} uA")


# CORNER METRICS
# Supply slope of the DAC unit at the corner's own temperature, and its
# change over the 62.5 C that the drift room counts from there.
CORNER_POINTS = (("ss", 1.08, 0, 5), ("tt", 1.2, 5, 5), ("ff", 1.32, 10, 5))


def metrics(bias, tag):
    rows = {}
    for process, vdd, index, other in CORNER_POINTS:
        runs = [sweep(bias, process, v, tag) for v in (vdd - 0.05, vdd, vdd + 0.05)]
        unit = [r[2] for r in runs]
        slope = (unit[2][index] - unit[0][index]) / 0.1 / unit[1][index]
        span = unit[1][other] / unit[1][index] - 1
        rows[process] = (unit[1][index], slope, span * 100, runs[1][4][index])
    return rows


def compare(bias):
    base = metrics(ROOT_BIAS, "bias")
    cand = metrics(bias, Path(bias).stem)
    for process in base:
        b, c = base[process], cand[process]
        print(f"{process}: unit {c[0]:.3f} uA ({(c[0] / b[0] - 1) * 100:+.1f}%), supply {c[1]:+.3f} /V "
              f"(change {c[1] - b[1]:+.3f}), 62.5 C change {c[2]:+.2f}% (change {c[2] - b[2]:+.2f}%), "
              f"bias supply {c[3]:.1f} uA (+{c[3] - b[3]:.1f})")


ROOT_BIAS = HERE.parent.parent.parent / "spice/bias.spice"


if __name__ == "__main__":
    main()
