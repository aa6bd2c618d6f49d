import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("shale_lock", "vco_core")

# Where each bench's figures come from. The drawn VCO core is extracted, every
# other block is simulated from its schematic.
SOURCES = {
    "shale_lock": {
        "model": "model",
        "model_agreement": "model and schematic with the core extracted",
        "pll_lock": "schematic with the core extracted",
        "pll_locked": "schematic with the core extracted",
        "vco_bands": "schematic with the core extracted",
        "vco_noise": "schematic with the core extracted",
        "cp_amp_loop": "schematic",
        "logic_bench": "model (the RTL around the real-number model)",
        "logic_reset": "model (the RTL alone)",
        "logic_flow": "extracted (the routed logic with its wiring)",
    },
    "vco_core": {
        "vco_bands": "extracted",
    },
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LOGS = ("run.log", "post.log", "command.log")
BLOCK_FIGURES = (
    ("pfd_reset_s", "PFD reset pulse width", 1e12, "ps"),
    ("filter_r_ohm", "Loop filter R", 1e-3, "kohm"),
    ("filter_c1_f", "Loop filter C1", 1e12, "pF"),
    ("filter_c2_f", "Loop filter C2", 1e12, "pF"),
)
BLOCK_RUNS = "schematic, the model bench's block runs"
KVCO_RUNS = "schematic with the core extracted, the model bench's block runs"
KVCO_BANDS = "schematic with the core extracted, vco_bands, code 8 at vdd/2 +/- 50 mV"

# signoff's spec/table.md and the words of its spec check in report.json
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STRETCH = " (stretch)"
STRETCH_NOTE = re.compile(r"^stretch row (\S+), ([^:]+): ")
ITEM_LIMIT = re.compile(r" \(([^()]*)\) at ")
OTHER_ITEMS = re.compile(r"^(corners|pending/.*|.*/schematic)$")


class DatasheetError(Exception):
    """A file that the datasheet needs is missing or cannot be read."""


@dataclass
class Row:
    name: str
    about: str
    limit: str
    unit: str
    worst: float | None
    where: str
    least: str
    greatest: str
    status: str  # signoff's word in spec/table.md: met, missed, not measured
    verdict: str  # signoff's item status, open when pending, or stretch
    text: str
    pending: str
    source: str


# INPUTS

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_configuration(root, name):
    """Each row's bench, which marks its source, and the corners, from a configuration and its includes."""
    path = root / "signoff" / f"{name}.toml"
    top = read_toml(path)
    includes = top.get("include", [])
    parts = [read_toml(root / item) for item in ([includes] if isinstance(includes, str) else includes)]
    parts.append(top)
    corners = [corner for part in parts for corner in part.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no corner in the configuration or its includes")
    benches = {spec["name"]: spec["figure"].partition(".")[0] for part in parts for spec in part.get("spec", [])}
    return {"name": name, "corners": corners, "benches": benches}


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    spec = report.get("checks", {}).get("spec") if isinstance(report, dict) else None
    if not isinstance(spec, dict) or "items" not in spec or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict or no spec check with items")
    return report


def read_table(path):
    """spec/table.md as a list of {column: text}."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = Path(path).read_text().splitlines()

    def cells(line):
        parts = re.split(r"(?<!\\)\|", line)
        if len(parts) < 3 or parts[0].strip() or parts[-1].strip():
            raise DatasheetError(f"{path}: not a table line: {line!r}")
        return [part.strip().replace(r"\|", "|") for part in parts[1:-1]]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    rows = []
    for line in lines[2:]:
        found = cells(line)
        if len(found) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: {len(found)} columns in {line!r}")
        rows.append(dict(zip(TABLE_HEADER, found)))
    return rows


def signoff_rows(folder, configuration):
    """The rows of a sign-off run with signoff's verdicts and worst figures.

    spec/table.md gives each row's description, limit and range, and report.json its name, verdict
    and worst figure. signoff writes both in the order of its rows, with the stretch rows among the
    notes of report.json, so the two are read side by side and must agree on every row.
    """
    report = read_report(folder / "report.json")
    table = read_table(folder / "spec" / "table.md")
    spec = report["checks"]["spec"]
    items = iter([item for item in spec["items"] if not OTHER_ITEMS.match(item["name"])])
    notes = iter([match for match in map(STRETCH_NOTE.match, spec.get("notes", [])) if match])
    figures = report.get("figures", {})
    benches = SOURCES[configuration["name"]]

    rows = []
    for line in table:
        stretch = line["Status"].endswith(STRETCH)
        status = line["Status"].removesuffix(STRETCH)
        if stretch:
            note = next(notes, None)
            if note is None or note.group(2) != status:
                raise DatasheetError(f"{folder}: no stretch note of signoff for {line['Row']!r} ({status})")
            name, verdict, text, pending = note.group(1), "stretch", "", ""
        else:
            item = next(items, None)
            if item is None:
                raise DatasheetError(f"{folder}: no item of signoff's spec check for {line['Row']!r}")
            name, text, pending = item["name"], item.get("text", ""), item.get("pending", "")
            verdict = "open" if pending else item["status"]
            limit = ITEM_LIMIT.search(text)
            if limit is not None and limit.group(1) != line["Limit"]:
                raise DatasheetError(f"{folder}: item {name} ({text!r}) is not the row {line['Row']!r}")

        worst = figures.get(f"spec.{name}")
        if (worst is None) != (not line["Worst"]) or worst is not None and f"{worst:.5g}" != line["Worst"]:
            raise DatasheetError(f"{folder}: row {name}: report.json gives {worst}, spec/table.md {line['Worst']!r}")
        bench = configuration["benches"].get(name)
        if bench is None:
            raise DatasheetError(f"{folder}: row {name} is not in signoff/{configuration['name']}.toml")
        if bench not in benches:
            raise DatasheetError(f"bench {bench} of row {name} has no source")
        rows.append(Row(name=name, about=line["Row"], limit=line["Limit"], unit=line["Unit"], worst=worst,
                        where=line["Where"], least=line["Least"], greatest=line["Greatest"], status=status,
                        verdict=verdict, text=text, pending=pending, source=benches[bench]))
    left = [item["name"] for item in items] + [note.group(1) for note in notes]
    if left:
        raise DatasheetError(f"{folder}: report.json has rows that spec/table.md lacks: {', '.join(left)}")
    return report["verdict"], rows


def block_diagram(readme):
    if not readme.is_file():
        raise DatasheetError(f"{readme}: no such file")
    match = re.search(r"^```\n(.*?)^```", readme.read_text(), re.M | re.S)
    if not match:
        raise DatasheetError(f"{readme}: no block diagram")
    return match.group(1).rstrip("\n")


def printed_figures(folder):
    """Figures printed as `name = number` in a run folder's logs, the last one of a name."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder}: no run.log, post.log or command.log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return figures


def bench_runs(folder, bench):
    """Each run folder of a bench as {folder name: figures}; empty if the bench did not run."""
    folder = folder / "spec" / bench
    if not folder.is_dir():
        return {}
    runs = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        runs[run.name] = printed_figures(run)
    if not runs and any(folder.iterdir()):
        runs[""] = printed_figures(folder)
    return runs


# FORMATTING

def number(value):
    if value is None or not math.isfinite(value):
        return "not measured"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:,.1f}"
    return f"{value:#.4g}"


def with_unit(text, unit):
    return f"{text} {unit}".strip() if text else text


def verdict_text(row):
    if row.verdict == "stretch":
        return f"{row.status} (stretch, gates nothing)"
    if row.verdict == "open":
        return "open (pending)"
    return row.verdict


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


# SECTIONS

def figure_lines(rows):
    lines = []
    for row in rows:
        if row.worst is None:
            worst, where, spread = "not measured", "", ""
        else:
            worst, where = with_unit(number(row.worst), row.unit), row.where
            spread = "" if row.least == row.greatest else with_unit(f"{row.least} to {row.greatest}", row.unit)
        lines.append([row.name, row.about, worst, where, spread, with_unit(row.limit, row.unit),
                      verdict_text(row), row.source])
    return lines


def corner_table(configuration):
    lines = []
    for corner in configuration["corners"]:
        passives = ", ".join(f"{kind} {corner[kind]}" for kind in ("res", "cap", "hbt") if kind in corner)
        lines.append([corner["name"], corner.get("process", ""), f"{corner['vdd']:g} V",
                      f"{corner['temp']:g} C", passives or "typical"])
    return table(["Corner", "Process", "Supply", "Temperature", "Passives"], lines)


def per_corner(runs, corners, name, scale=1.0):
    cells = []
    for corner in corners:
        value = runs.get(corner, {}).get(name)
        cells.append(number(None if value is None else value * scale))
    return cells


def block_figures(folder, corners):
    """The model bench's block figures, and Kvco at mid-rail."""
    model = bench_runs(folder, "model")
    lines = []
    for name, what, scale, unit in BLOCK_FIGURES:
        lines.append([what, unit] + per_corner(model, corners, name, scale) + [BLOCK_RUNS])
    kvco = {corner: figures.get("kvco_mhz_per_v") for corner, figures in model.items()}
    where = KVCO_RUNS
    if not any(value is not None for value in kvco.values()):
        kvco = {corner: figures.get("kvco_mhz_per_v") for corner, figures in bench_runs(folder, "vco_bands").items()}
        where = KVCO_BANDS
    lines.append(["Kvco at mid-rail", "MHz/V"] + [number(kvco.get(corner)) for corner in corners] + [where])
    return table(["Figure", "Unit"] + corners + ["Source"], lines), bool(model)


def drift_lines(bands, names):
    return [
        ["Band picked for 160 MHz", ""] + per_corner(bands, names, "drift_band"),
        ["vctrl at 160 MHz", "V"] + per_corner(bands, names, "drift_vlock_v"),
        ["Drift room", "C"] + per_corner(bands, names, "drift_room_c"),
        ["toward", "C"] + per_corner(bands, names, "drift_end_c"),
        ["Ring on the floor alone over that span", "%"] + per_corner(bands, names, "ring_drift_pct"),
        ["Clock change with supply", "MHz/V"] + per_corner(bands, names, "supply_slope_mhz_per_v"),
    ]


def merged_runs(folders, bench):
    """One bench's runs from several signoff sim folders, as {corner: figures}."""
    runs = {}
    for folder in folders:
        for corner, figures in bench_runs(folder, bench).items():
            if corner in runs:
                raise DatasheetError(f"{folder}: {bench} at {corner} is in two of the folders given")
            runs[corner] = figures
    return runs


def crossing_section(root, folders, label):
    """Drift and supply at the crossings of sweeps/crossings.toml, from vco_bands."""
    crossings = read_toml(root / "sweeps" / "crossings.toml").get("corner", [])
    names = [corner["name"] for corner in crossings]
    bands = merged_runs(folders, "vco_bands")
    if not any("drift_room_c" in bands.get(name, {}) for name in names):
        return f"vco_bands printed no drift figures at the crossings in the {label}, so they are not measured.\n"
    return (f"At the crossings of the specification's ranges (sweeps/crossings.toml), from vco_bands in the "
            f"{label} (schematic with the core extracted):\n\n"
            + corner_table({"corners": crossings}) + "\n\n"
            + table(["Figure", "Unit"] + names, drift_lines(bands, names)) + "\n")


def supply_step_section(corners, folder, label):
    """The whole macro through a 50 mV supply step while locked, from supply_step."""
    runs = bench_runs(folder, "supply_step")
    if not any("lock_held" in runs.get(corner, {}) for corner in corners):
        return f"supply_step printed no figures in the {label}, so the step is not measured.\n"

    def held(corner):
        value = runs.get(corner, {}).get("lock_held")
        return "not measured" if value is None else ("yes" if value == 1 else "no")

    return (f"The whole macro with its logic, N = 16, locked from enable; 1.5 us after lock rises the "
            f"supply steps 50 mV down with 10 ns edges, is held there for 1.5 us, steps back up and is held "
            f"for 1.5 us more (supply_step in the {label}, schematic with the core extracted). A window "
            f"counts the clock's cycles over 8 reference periods, interpolated between edges, against "
            f"8N = 128:\n\n"
            + table(["Figure", "Unit"] + corners, [
                ["Lock high throughout", ""] + [held(corner) for corner in corners],
                ["Lock low after the down edge", "ns"] + per_corner(runs, corners, "lock_low_ns"),
                ["Worst single period from the down edge", "ns"] + per_corner(runs, corners, "period_worst_ns"),
                ["its error against 6.25 ns", "%"] + per_corner(runs, corners, "period_error_worst_pct"),
                ["Worst single period error before the step", "%"]
                + per_corner(runs, corners, "period_error_before_pct"),
                ["Worst window count error from the down edge", "cycles"]
                + per_corner(runs, corners, "count_error_worst"),
                ["Worst window count error before the step", "cycles"]
                + per_corner(runs, corners, "count_error_before"),
                ["vctrl shift on the low supply", "mV"] + per_corner(runs, corners, "vctrl_shift_mv"),
            ]) + "\n")


def render(label, root, signoff, noise_folder=None, noise_label=None, crossing_folders=None,
           crossing_label=None, step_folder=None, step_label=None):
    configurations = {name: read_configuration(root, name) for name in CONFIGS}
    verdicts, rows = {}, []
    for name in CONFIGS:
        verdicts[name], found = signoff_rows(signoff / name, configurations[name])
        rows += found
    diagram = block_diagram(root / "README.md")
    macro = configurations["shale_lock"]
    corners = [corner["name"] for corner in macro["corners"]]
    folder = signoff / "shale_lock"

    blocks, model_ran = block_figures(folder, corners)
    flow = bench_runs(folder, "logic_flow")
    logic_ua = next((figures["logic_idd_ua"] for figures in flow.values() if "logic_idd_ua" in figures), None)
    locks = bench_runs(folder, "pll_lock")
    # signoff run leaves out vco_noise, which feeds no row, so its figures come from a run of their own
    noise = bench_runs(folder, "vco_noise") if noise_folder is None else bench_runs(noise_folder, "vco_noise")
    noise_source = label if noise_folder is None else noise_label

    out = []
    out.append("# Shale-lock datasheet\n")
    out.append(f"This file is generated by shale_lock/datasheet.py from the report.json and spec/table.md "
               f"of the {label}, and must not be edited by hand.\n")

    out.append("## Description\n")
    out.append("Shale-lock is a charge-pump PLL macro that clocks a microcontroller on IHP SG13G2 at "
               "1.2 V. It multiplies a 10 MHz reference by N = 8 to 20 and drives 80 to 200 MHz into "
               "200 fF. At every enable a 4-bit binary search picks the VCO band, so nothing is trimmed "
               "or stored, and the loop then locks. The VCO is a five-stage current-starved ring whose "
               "starving current is the sum of a floor, a V-to-I on vctrl and a binary-weighted band "
               "DAC. Every device is sg13_lv.\n")
    out.append("The VCO core is drawn and extracted, and every other block is simulated from its "
               "schematic. Each figure below is marked with its source: model (the real-number model), "
               "schematic, schematic with the core extracted (the extracted core inside otherwise "
               "schematic circuits) or extracted (the extracted core alone, or the routed logic with its "
               "wiring). The logic's RTL counts as model.\n")

    out.append("## Block diagram\n")
    out.append("```\n" + diagram + "\n```\n")

    out.append("## Pins\n")
    out.append(table(["Pin", "Direction", "Description"], [
        ["vdd, vss", "supply", "1.08 to 1.32 V"],
        ["ref", "input", "10 MHz reference"],
        ["en", "input", "Low powers the macro down and resets the logic. High starts calibration"],
        ["n[4:0]", "input", "Multiplication factor, legal 8 to 20, held from before en rises until en falls"],
        ["ibias", "input", "10 uA into the pin, sunk to vss by an NMOS diode, and by a switch while en is low"],
        ["clk_out", "output", "N x f_ref"],
        ["lock", "output", "High after two consecutive windows whose count equals 8N"],
        ["band[3:0]", "output", "The band chosen by calibration"],
    ]) + "\n")

    out.append("## Operating conditions\n")
    out.append(table(["Parameter", "Range"], [
        ["Supply", "1.08 to 1.32 V"],
        ["Temperature", "-40 to 85 C"],
        ["Reference", "10 MHz, driven through 50 ohm with 1 ns edges"],
        ["Bias", "10 uA into ibias"],
        ["Load on clk_out", "200 fF"],
        ["N", "8 to 20 (80 to 200 MHz)"],
    ]) + "\n")
    out.append("The figures are simulated at these corners:\n")
    out.append(corner_table(macro) + "\n")

    out.append("## Start-up\n")
    out.append("en must be low while vdd ramps and for two reference periods after vdd reaches 1.08 V. "
               "The sequence then runs in reference periods (100 ns each):\n")
    out.append(table(["Step", "Reference periods", "Time"], [
        ["en synchronised, n sampled on two consecutive edges that must agree", "about 3", "0.3 us"],
        ["Both filter capacitors precharged to vdd/2 with the loop open", "8", "0.8 us"],
        ["Search, bits 3 to 0 and the k+1 compare, each 1 period of settling and 8 of counting", "5 x 10",
         "5.0 us"],
        ["Loop closed on the edge that ends the last step", "", ""],
        ["Windows of 8 periods every 9, each counting VCO cycles against 8N", "9 each", "0.9 us each"],
        ["Lock raised after two consecutive windows of exactly 8N", "at least 18 after closing",
         "at least 1.8 us"],
    ]) + "\n")
    out.append("If lock has not risen 8 windows after the loop closed, the sequence restarts at the "
               "precharge. Two consecutive windows that miss 8N drop lock.\n")
    lock_text = ", ".join(f"{number(locks.get(c, {}).get('lock_time_us'))} us at {c}"
                          if locks.get(c, {}).get("lock_time_us") is not None else f"not measured at {c}"
                          for c in corners)
    bands = [f"{locks[c]['band_code']:.0f} at {c}" for c in corners
             if c in locks and "band_code" in locks[c]]
    out.append(f"Measured lock time from en, N = 16 (pll_lock, schematic with the core extracted): "
               f"{lock_text}." + (f" Calibration picked band {', '.join(bands)}." if bands else "") + "\n")

    out.append("## Figures\n")
    out.append(f"The table holds every row of signoff/shale_lock.toml and signoff/vco_core.toml with the "
               f"worst figure over its corners or samples, where it was found, the range of the others, and "
               f"the verdict that signoff gave it in the {label}. A row that fails and stands in "
               f"signoff/pending is open, and a stretch row gates nothing. signoff's verdict was "
               + " and ".join(f"{verdicts[name]} for {name}" for name in CONFIGS) + ".\n")
    out.append(table(["Row", "What it is", "Worst", "Where", "Range", "Limit", "Verdict", "Source"],
                     figure_lines(rows)) + "\n")
    open_rows = [row for row in rows if row.pending]
    if open_rows:
        out.append("Open rows and their reasons, from signoff/pending:\n")
        out.append("\n".join(f"- {row.name}: {row.pending}" for row in open_rows) + "\n")
    failed = [row for row in rows if row.verdict not in ("pass", "stretch")]
    if failed:
        out.append("signoff's words on each row that did not pass:\n")
        out.append("\n".join(f"- {row.name}: {row.text}" for row in failed) + "\n")

    out.append("## Block figures\n")
    if not model_ran:
        out.append("The model bench did not run in this run, so its block figures are not measured.\n")
    out.append(blocks + "\n")
    if logic_ua is None:
        out.append("The logic's current at 160 MHz is not measured in this run (logic_flow did not print it).\n")
    else:
        out.append(f"The routed logic draws {number(logic_ua)} uA at 160 MHz, typical "
                   f"(logic_flow, the flow's power report of the routed logic).\n")

    out.append("## Drift and supply after calibration\n")
    out.append("Calibration picks the band once, at enable. The drift room is the temperature change from "
               "the corner toward the far end of -40 to 85 C over which that band still reaches 160 MHz with "
               "vctrl inside 0.35 to 0.85 V, found in steps of at most 12.5 C. Beyond it vctrl leaves the "
               "range over which the loop is specified, so a system that warms or cools by more than the "
               "drift room after enable drops en and raises it again, which recalibrates. The supply "
               "sensitivity is the clock's change per volt for a supply 50 mV either side of the corner's, "
               "at the locked band and vctrl.\n")
    bands = bench_runs(folder, "vco_bands")
    if any("drift_room_c" in bands.get(corner, {}) for corner in corners):
        out.append(f"From vco_bands in the {label} (schematic with the core extracted):\n")
        out.append(table(["Figure", "Unit"] + corners, drift_lines(bands, corners)) + "\n")
    else:
        out.append(f"vco_bands printed no drift figures in the {label}, so they are not measured.\n")
    if crossing_folders:
        out.append(crossing_section(root, crossing_folders, crossing_label))
    else:
        out.append("No crossing runs were given to this datasheet, so the crossings are not shown.\n")
    out.append("### Supply step while locked\n")
    if step_folder is not None:
        out.append(supply_step_section(corners, step_folder, step_label))
    else:
        out.append("No supply_step run was given to this datasheet, so the step is not shown.\n")

    out.append("## Period jitter (estimate)\n")
    out.append("ngspice has no periodic noise analysis, so the VCO's period jitter at the locked point "
               "(N = 16, 160 MHz) is an estimate: the noise of the starving current and of one ring stage "
               "held at its switching point, from .noise, is turned into period jitter through the measured "
               "Kvco and the stage current (benches/vco_noise.sp). It covers the VCO and its bias chain, not "
               "the pump or the filter.\n")
    if noise:
        out.append(f"signoff run leaves out vco_noise, which feeds no row, so these figures come from the "
                   f"{noise_source}.\n" if noise_folder is not None else
                   f"These figures come from the {noise_source}.\n")
        out.append(table(["Figure", "Unit"] + corners + ["Source"], [
            ["Period jitter, rms", "ps"] + per_corner(noise, corners, "period_jitter_ps")
            + ["schematic with the core extracted, estimate"],
            ["from the starving current", "ps"] + per_corner(noise, corners, "jitter_bias_ps") + [""],
            ["from the ring stages", "ps"] + per_corner(noise, corners, "jitter_ring_ps") + [""],
            ["Band", ""] + per_corner(noise, corners, "band_code") + [""],
            ["Kvco at the locked point", "MHz/V"] + per_corner(noise, corners, "kvco_mhz_per_v") + [""],
        ]) + "\n")
    else:
        out.append(f"vco_noise did not run in the {noise_source}, so the estimate is not measured.\n")

    out.append("## Plots\n")
    out.append(f"The 16 bands over vctrl at each corner, from the model bench's band tables in the {label} "
               f"(schematic with the core extracted):\n")
    out.append("![Band table](band_table.png)\n")
    out.append(f"vctrl and the band code of pll_lock at tt in the {label} (schematic with the core "
               f"extracted), from enable to the end of its figure window:\n")
    out.append("![Lock transient](lock_transient.png)\n")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shale_lock.datasheet")
    parser.add_argument("--run", required=True, help="the run that made the figures")
    parser.add_argument("--signoff", required=True, type=Path, help="signoff's output folder")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--root", type=Path, default=ROOT, help="project root with signoff/ and README.md")
    parser.add_argument("--noise", type=Path,
                        help="a signoff sim folder with vco_noise runs, which signoff run leaves out")
    parser.add_argument("--noise-run", help="the run that made the vco_noise folder")
    parser.add_argument("--crossings", type=Path, nargs="+",
                        help="signoff sim folders of sweeps/crossings.toml, as `make crossings` leaves them")
    parser.add_argument("--crossings-run", help="the runs that made the crossing folders")
    parser.add_argument("--supply-step", type=Path, help="the signoff sim folder of `make supply_step`")
    parser.add_argument("--supply-step-run", help="the run that made the supply_step folder")
    args = parser.parse_args(argv)
    try:
        if (args.noise is None) != (args.noise_run is None):
            parser.error("--noise and --noise-run go together")
        if (args.crossings is None) != (args.crossings_run is None):
            parser.error("--crossings and --crossings-run go together")
        if (args.supply_step is None) != (args.supply_step_run is None):
            parser.error("--supply-step and --supply-step-run go together")
        text = render(args.run, args.root, args.signoff, args.noise, args.noise_run, args.crossings,
                      args.crossings_run, args.supply_step, args.supply_step_run)
    except (DatasheetError, KeyError, TypeError, AttributeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
