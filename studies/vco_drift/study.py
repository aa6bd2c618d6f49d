#!/usr/bin/env python3
import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from shale_lock import measure  # noqa: E402

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi"
OUT = ROOT / "build" / "vco_drift"  # runs and figures, outside the repository
RUNS = OUT / "runs"
WORKERS = int(os.environ.get("STUDY_WORKERS", "2"))

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27.0, "passives": "typ"},
    "slow": {"process": "ss", "vdd": 1.08, "temp": -40.0, "passives": "wcs"},
    "fast": {"process": "ff", "vdd": 1.32, "temp": 85.0, "passives": "bcs"},
}

# CROSSINGS
# Process and supply taken apart, to find which of them makes the ring drift
CROSSINGS = {
    "ss_1v20": {"process": "ss", "vdd": 1.2, "temp": -40.0, "passives": "wcs"},
    "tt_1v08": {"process": "tt", "vdd": 1.08, "temp": 27.0, "passives": "typ"},
    "ff_1v08": {"process": "ff", "vdd": 1.08, "temp": 85.0, "passives": "bcs"},
    "ss_1v32": {"process": "ss", "vdd": 1.32, "temp": -40.0, "passives": "wcs"},
}
CORNERS.update(CROSSINGS)
TEMPERATURES = [-40 + 12.5 * step for step in range(11)]
VCTRL_LOW = 0.35
VCTRL_HIGH = 0.85
TARGET_HZ = 160e6
SUPPLY_STEP = 0.05
SUPPLY_SETTLE = float(os.environ.get("STUDY_SUPPLY_SETTLE", "30e-9"))
BANDS = 16
START = 100e-9
EDGE = 1e-9

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {OSDI}/psp103.osdi
osdi {OSDI}/psp103_nqs.osdi
osdi {OSDI}/r3_cmc.osdi
"""

# BENCH BODY
# The bias input comes through a PMOS mirror with real compliance, as in the
# band bench. The buffer's divider and logic taps carry lumped clock loads,
# because only the ring's frequency is read here.
BENCH = """
vsupply vdd 0 pwl({supply})
vground vss 0 0
vmeasbias vdd vdd_bias 0
vmeascore vdd vdd_core 0
vmeasbuf vdd vdd_buf 0

iref pref 0 10u
xrefdiode pref pref vdd vdd sg13_lv_pmos w=20u l=2u
xrefsource ibias pref vdd vdd sg13_lv_pmos w=20u l=2u

ven en 0 pwl({enable})
vctrl vctrl 0 pwl({vctrl})
vband0 band0 0 pwl({bit0})
vband1 band1 0 pwl({bit1})
vband2 band2 0 pwl({bit2})
vband3 band3 0 pwl({bit3})

{references}
xvco vctrl band0 band1 band2 band3 en vco_floor vco_unit vco_out vdd_core vss vco_core
xout vco_out clk_out div_clk logic_clk vdd_buf vss out_buffer

cload clk_out vss 200f
cdiv div_clk vss 20f ; six flop clock pins and 8 fF of wire
clogic logic_clk vss 2f

xupdiode icp_up icp_up vdd vdd sg13_lv_pmos w=2u l=2u
xdndiode icp_dn icp_dn vss vss sg13_lv_nmos w=1u l=2u
xampdiode iamp iamp vss vss sg13_lv_nmos w=2u l=1u

iprobe1 0 xvco.r1 dc 0 ac 0
iprobe2 0 xvco.r2 dc 0 ac 0
iprobe3 0 xvco.r3 dc 0 ac 0
iprobe4 0 xvco.r4 dc 0 ac 0
iprobe5 0 xvco.r5 dc 0 ac 0

* V-TO-I DEGENERATION REPLICA
ireplica 0 nreplica 1u
xreplica nreplica vss vss rppd w=0.5u l=68u
"""

REAL_BIAS = "xbias ibias en vco_floor vco_unit icp_up icp_dn iamp vdd_bias vss bias"
FIXED_REFERENCES = """ifloor 0 vco_floor 3.3u ; fixed references, no temperature or supply term
iunit 0 vco_unit 3u
rbias ibias vss 10k"""

STAGE_CAPS = """
alter @ven[pwl] = [ 0 {vdd} 1 {vdd} ]
let stagecap = vector(5)
""" + "".join(f"""alter @iprobe{n}[acmag] = 1
ac lin 1 10g 10g
let cnode = imag(1/v(xvco.r{n}))/(2*pi*1e10)
setplot const
let stagecap[{n - 1}] = ac{n}.cnode
alter @iprobe{n}[acmag] = 0
""" for n in range(1, 6)) + """setplot new
let stage = vector(5)
let capacitance = const.stagecap
wrdata stages.txt capacitance
setplot const
alter @ven[pwl] = [ 0 0 2n 0 3n {vdd} ]
"""

VI_SWEEP = """
alter @ven[pwl] = [ 0 {vdd} 1 {vdd} ]
dc vctrl 0 0.9 0.05
let ivi = v(xvco.vdeg)/v(nreplica)*1u
wrdata vi.txt ivi
setplot const
"""

DECK = """Ring frequency slots, {title}
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passives}
.lib {models}/cornerCAP.lib cap_{passives}
.option reltol=1e-4 method=gear
.temp {temp}
.include {bias}
.include {core}
.include {buffer}
{bench}
.control
set num_threads=1
{pre}
save v(clk_out) i(vmeasbias) i(vmeascore)
tran 200p {stop}
rusage all
let out = v(clk_out)
let i_bias = i(vmeasbias)
let i_core = i(vmeascore)
set numdgt=10
set wr_singlescale
set wr_vecnames
wrdata trace.txt out i_bias i_core
.endc
.end
"""


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def schedule(slots, vdd, start=START):
    """PWL strings and slot windows for a list of (code, vctrl, vdd, settle, periods, f_estimate)."""
    level = {"supply": [(0, vdd)], "enable": [(0, 0), (2e-9, 0), (3e-9, vdd)], "vctrl": [],
             "bit0": [], "bit1": [], "bit2": [], "bit3": []}
    windows = []
    now = start
    previous = None
    for index, (code, vctrl, supply, settle, periods, estimate) in enumerate(slots):
        values = {"supply": supply, "vctrl": vctrl}
        for bit in range(4):
            values[f"bit{bit}"] = supply * ((code >> bit) & 1)
        if previous is None:
            for name, value in values.items():
                if name == "supply":
                    level[name] = [(0, value)]
                    level["enable"] = [(0, 0), (2e-9, 0), (3e-9, value)]
                else:
                    level[name].append((0, value))
            begin = now
        else:
            for name, value in values.items():
                level[name] += [(now, previous[name]), (now + EDGE, value)]
            if supply != previous["supply"]:
                level["enable"] += [(now, previous["supply"]), (now + EDGE, supply)]
            begin = now + settle
        stop = begin + (periods + 1.2) / (0.9 * estimate)
        windows.append((begin, stop, periods))
        now = stop
        previous = values
    return {name: pwl(points) for name, points in level.items()}, windows, now


def write_deck(folder, title, corner, temp, slots, bias=None, core=None, pre="", start=START):
    folder.mkdir(parents=True, exist_ok=True)
    setting = CORNERS[corner]
    waves, windows, stop = schedule(slots, setting["vdd"], start)
    references = REAL_BIAS if bias else FIXED_REFERENCES
    bench = BENCH.format(references=references, **waves)
    deck = DECK.format(title=title, models=MODELS, process=setting["process"], passives=setting["passives"],
                       temp=temp, bias=bias or ROOT / "spice/bias.spice", core=core or ROOT / "spice/vco_core.spice",
                       buffer=ROOT / "spice/out_buffer.spice", bench=bench, pre=pre, stop=f"{stop:.6g}")
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "slots.json").write_text(json.dumps({"slots": slots, "windows": windows}))
    return folder


def simulate(folder):
    if (folder / "trace.txt").is_file() and (folder / "done").is_file():
        return folder
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=False)
    (folder / "done").write_text("")
    return folder


def run_all(folders):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(simulate, folders))


def frequencies(folder):
    table = json.loads((folder / "slots.json").read_text())
    trace = measure.read_columns(folder / "trace.txt", ["out", "i_bias", "i_core"])
    slots, windows = table["slots"], table["windows"]
    results = []
    for (code, vctrl, supply, _, periods, _), (begin, stop, _) in zip(slots, windows):
        rises = measure.crossings(trace["time"], trace["out"], supply / 2, "rise")
        frequency = measure.slot_frequency(rises, begin, stop, int(periods))
        first, last = measure.whole_periods(rises, begin, stop, int(periods))
        results.append({"code": code, "vctrl": vctrl, "vdd": supply, "f_mhz": frequency / 1e6,
                        "i_bias_ua": measure.window_mean(trace["time"], trace["i_bias"], first, last) * 1e6,
                        "i_core_ua": measure.window_mean(trace["time"], trace["i_core"], first, last) * 1e6})
    return results


# RING AT FIXED CURRENT

def fixed_current(corners, temps=TEMPERATURES):
    folders = []
    for corner in corners:
        vdd = CORNERS[corner]["vdd"]
        slots = [(code, 0.0, vdd, 25e-9, 4, 45e6 + 12e6 * code) for code in (0, 4, 7, 8, 11, 12, 15)]
        slots += [(6, vdd / 2, vdd, 25e-9, 4, 120e6), (6, VCTRL_HIGH, vdd, 25e-9, 4, 140e6)]
        for temp in temps:
            folder = RUNS / f"fixed_{corner}_{temp:+.1f}"
            pre = VI_SWEEP.format(vdd=vdd)
            # The floor alone starts the ring up to 0.1 us after en on ff
            start = 60e-9 if corner in ("slow", "ss_1v20", "ss_1v32", "tt_1v08") else 150e-9
            folders.append(write_deck(folder, f"fixed references, {corner}, {temp} C", corner, temp, slots, pre=pre,
                                      start=start))
    run_all(folders)
    report = {}
    for folder in folders:
        sweep = np.loadtxt(folder / "vi.txt")
        report[folder.name] = {"slots": frequencies(folder),
                               "vi_ua": {f"{v:.2f}": i * 1e6 for v, i in sweep}}
    path = OUT / "fixed_current.json"
    if path.is_file():
        report = {**json.loads(path.read_text()), **report}
    path.write_text(json.dumps(report, indent=1))
    return report


# DESIGN FIGURES

def band_table(design, bias, core, corner, start=START):
    setting = CORNERS[corner]
    vdd = setting["vdd"]
    slots = [(code, VCTRL_LOW, vdd, 12e-9, 1, 50e6 + 10e6 * code) for code in range(BANDS)]
    slots += [(code, VCTRL_HIGH, vdd, 12e-9, 1, 65e6 + 10.5e6 * code) for code in reversed(range(BANDS))]
    slots += [(code, vdd / 2, vdd, 15e-9, 2, 55e6 + 10e6 * code) for code in range(BANDS)]
    slots += [(8, vdd / 2 - 0.05, vdd, 40e-9, 3, 120e6), (8, vdd / 2 + 0.05, vdd, 40e-9, 3, 120e6)]
    pre = STAGE_CAPS.format(vdd=vdd)
    folder = RUNS / f"{design}_table_{corner}"
    return write_deck(folder, f"{design} band table, {corner}", corner, setting["temp"], slots, bias, core, pre, start)


def table_figures(folder, vdd):
    slots = frequencies(folder)
    f_low = np.array([s["f_mhz"] for s in slots[:BANDS]])
    f_high = np.array([s["f_mhz"] for s in slots[BANDS:2 * BANDS]])[::-1]
    f_mid = np.array([s["f_mhz"] for s in slots[2 * BANDS:3 * BANDS]])
    below, above = slots[3 * BANDS], slots[3 * BANDS + 1]
    kvco = (above["f_mhz"] - below["f_mhz"]) / 0.1
    step = measure.band_step_max(f_low, f_high)
    caps = np.loadtxt(folder / "stages.txt")[:, 1]

    # Search: bit by bit from bit 3, then the nearer of k and k + 1
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if f_mid[trial] <= TARGET_HZ / 1e6:
            code = trial
    if code < BANDS - 1 and abs(f_mid[code + 1] - 160) < abs(f_mid[code] - 160):
        code += 1
    return {"band_low_mhz": f_low[0], "band_high_mhz": f_high[-1],
            "overlap_min": measure.band_overlap(f_low, f_high, BANDS), "step_max_mhz": step,
            "kvco_mhz_per_v": kvco, "step_room_mhz": 2 * 0.14 * kvco - step,
            "stage_cap_min_ff": float(caps.min()) * 1e15, "band": code, "f_mid_mhz": f_mid.tolist(),
            "f_low_mhz": f_low.tolist(), "f_high_mhz": f_high.tolist(),
            "i_bias_ua": below["i_bias_ua"], "i_core_ua": below["i_core_ua"]}


def lock_deck(design, bias, core, corner, band, start=START):
    setting = CORNERS[corner]
    vdd = setting["vdd"]
    slots = [(band, v, vdd, 40e-9, 4, 130e6) for v in (vdd / 2 - 0.1, vdd / 2, vdd / 2 + 0.1)]
    folder = RUNS / f"{design}_lock_{corner}"
    return write_deck(folder, f"{design} locked point, {corner}", corner, setting["temp"], slots, bias, core,
                      start=start)


def lock_vctrl(folder):
    slots = frequencies(folder)
    volts = np.array([s["vctrl"] for s in slots])
    mhz = np.array([s["f_mhz"] for s in slots])
    fit = np.polyfit(volts, mhz, 2)
    roots = np.roots(fit - np.array([0, 0, 160]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and 0 < r.real < 1.3]
    return min(roots, key=lambda r: abs(r - volts[1]))


def temperatures(corner, coarse=False):
    if corner == "tt" and coarse:
        return [-40.0, 27.0, 85.0]
    return sorted(set(TEMPERATURES) | {CORNERS[corner]["temp"]})


def drift_decks(design, bias, core, corner, band, vlock, coarse=False, start=START):
    setting = CORNERS[corner]
    vdd = setting["vdd"]
    folders = []
    for temp in temperatures(corner, coarse):
        slots = [(band, v, vdd, 20e-9, 3, 130e6) for v in (VCTRL_LOW, vlock, VCTRL_HIGH)]
        if temp == setting["temp"]:
            slots += [(band, vlock, vdd + d, SUPPLY_SETTLE, 4, 150e6) for d in (-SUPPLY_STEP, SUPPLY_STEP)]
        folder = RUNS / f"{design}_drift_{corner}_{temp:+.1f}"
        folders.append(write_deck(folder, f"{design} drift, {corner}, {temp} C", corner, temp, slots, bias, core,
                                  start=start))
    return folders


def drift_figures(folders, corner, vlock, coarse=False):
    setting = CORNERS[corner]
    rows = []
    for folder, temp in zip(folders, temperatures(corner, coarse)):
        slots = frequencies(folder)
        row = {"temp": temp, "f_low_mhz": slots[0]["f_mhz"], "f_lock_mhz": slots[1]["f_mhz"],
               "f_high_mhz": slots[2]["f_mhz"]}
        if len(slots) == 5:
            row["supply_mhz_per_v"] = (slots[4]["f_mhz"] - slots[3]["f_mhz"]) / (2 * SUPPLY_STEP)
        rows.append(row)
    reachable = [r["f_low_mhz"] <= 160 <= r["f_high_mhz"] for r in rows]
    order = list(range(len(rows))) if setting["temp"] < 0 else list(reversed(range(len(rows))))
    if corner == "tt":
        order = None
    room = None
    if order:
        room = 0.0
        for previous, index in zip(order, order[1:]):
            if not reachable[index]:
                # Linear crossing of the violated end between the two temperatures
                end = "f_low_mhz" if rows[index]["f_low_mhz"] > 160 else "f_high_mhz"
                a, b = rows[previous][end] - 160, rows[index][end] - 160
                room += 12.5 * a / (a - b)
                break
            room += 12.5
    f_lock = [r["f_lock_mhz"] for r in rows]
    supply = [r["supply_mhz_per_v"] for r in rows if "supply_mhz_per_v" in r]
    calibration = next(r for r in rows if "supply_mhz_per_v" in r)
    return {"vlock": vlock, "rows": rows, "drift_room_c": room, "f_lock_span_mhz": max(f_lock) - min(f_lock),
            "f_lock_cal_mhz": calibration["f_lock_mhz"],
            "supply_mhz_per_v": supply[0] if supply else None}


def design_study(design, bias, core, corners, coarse=False, start=START):
    bias = str(Path(bias).resolve())
    core = str(Path(core).resolve()) if core else str(ROOT / "spice/vco_core.spice")
    tables = run_all([band_table(design, bias, core, corner, start) for corner in corners])
    result = {}
    for corner, folder in zip(corners, tables):
        result[corner] = table_figures(folder, CORNERS[corner]["vdd"])
    locks = run_all([lock_deck(design, bias, core, corner, result[corner]["band"], start) for corner in corners])
    drift = {}
    for corner, folder in zip(corners, locks):
        vlock = lock_vctrl(folder)
        drift[corner] = (vlock, drift_decks(design, bias, core, corner, result[corner]["band"], vlock, coarse, start))
    run_all([f for _, folders in drift.values() for f in folders])
    for corner, (vlock, folders) in drift.items():
        result[corner].update(drift_figures(folders, corner, vlock, coarse))
    (OUT / f"{design}.json").write_text(json.dumps(result, indent=1))
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=["fixed", "design"])
    parser.add_argument("--name", default="baseline")
    parser.add_argument("--bias", default=str(ROOT / "spice/bias.spice"))
    parser.add_argument("--core")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--start", type=float, default=START, help="first slot, s after en")
    parser.add_argument("--coarse", action="store_true", help="tt at -40, 27 and 85 C only")
    parser.add_argument("--temps", help="comma-separated temperatures of the fixed-current study")
    args = parser.parse_args()
    corners = args.corners.split(",")
    if args.study == "fixed":
        temps = [float(t) for t in args.temps.split(",")] if args.temps else TEMPERATURES
        report = fixed_current(corners, temps)
    else:
        report = design_study(args.name, args.bias, args.core, corners, args.coarse, args.start)
    print(json.dumps(report, indent=1)[:20000])


if __name__ == "__main__":
    main()
