import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("shale_lock", "vco_core")

# Where a bench's figures come from, for the configuration of the whole macro
SOURCES = {
    "model": "model",
    "model_agreement": "model against schematic, core extracted",
    "pll_lock": "schematic, core extracted",
    "pll_locked": "schematic, core extracted",
    "vco_bands": "schematic, core extracted",
    "vco_noise": "schematic, core extracted",
    "cp_amp_loop": "schematic",
    "logic_bench": "RTL",
    "logic_reset": "RTL",
    "logic_flow": "routed logic",
}
EXTRACTED = "extracted"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LOGS = ("run.log", "post.log", "command.log")
BLOCK_FIGURES = (
    ("pfd_reset_s", "PFD reset pulse width", 1e12, "ps"),
    ("filter_r_ohm", "Loop filter R", 1e-3, "kohm"),
    ("filter_c1_f", "Loop filter C1", 1e12, "pF"),
    ("filter_c2_f", "Loop filter C2", 1e12, "pF"),
)


class DatasheetError(Exception):
    """A file that the datasheet needs is missing or cannot be read."""


@dataclass
class Row:
    config: str
    name: str
    about: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    corners: list
    samples: int
    stretch: bool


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
    """A configuration with its included files, included rows first."""
    path = root / "signoff" / f"{name}.toml"
    top = read_toml(path)
    includes = top.get("include", [])
    parts = [read_toml(root / item) for item in ([includes] if isinstance(includes, str) else includes)]
    parts.append(top)
    corners, rows, benches = [], [], []
    for part in parts:
        corners += [corner["name"] for corner in part.get("corner", [])]
        benches += [bench["name"] for bench in part.get("bench", [])]
        for spec in part.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            rows.append(Row(config=name, name=spec["name"], about=spec.get("about", ""), bench=bench,
                            figure=figure, low=spec.get("min"), high=spec.get("max"),
                            unit=spec.get("unit", ""), corners=spec.get("corners", []),
                            samples=spec.get("samples", 0), stretch=spec.get("stretch", False)))
    if not corners:
        raise DatasheetError(f"{path}: no corner in the configuration or its includes")
    return {"name": name, "corners": corners, "rows": rows, "benches": benches,
            "limits": parts[0] if len(parts) > 1 else top}


def read_values(path):
    """values.csv as {row: [(where, value, unit)]}, with None for an empty value."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        wanted = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not wanted <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header is not row,where,value,unit,netlist")
        for line in reader:
            text = (line["value"] or "").strip()
            try:
                value = float(text) if text else None
            except ValueError:
                raise DatasheetError(f"{path}: {line['row']} at {line['where']}: value {text!r}") from None
            if value is not None and not math.isfinite(value):
                value = None
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


def read_pending(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    entries = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


def pending_reason(pending, config, row):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatch(config, parts[0]) \
                and fnmatch.fnmatch(row, parts[2]):
            return reason
    return None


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


def bench_runs(signoff, config, bench):
    """Each run folder of a bench as {folder name: figures}; empty if the bench did not run."""
    folder = signoff / config / "spec" / bench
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
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 100:
        return f"{value:,.1f}"
    return f"{value:#.4g}"


def with_unit(text, unit):
    return f"{text} {unit}".strip() if text else text


def limit_text(row):
    if row.low is not None and row.high is not None:
        return with_unit(f"{row.low:g} to {row.high:g}", row.unit)
    if row.high is not None:
        return "at most " + with_unit(f"{row.high:g}", row.unit)
    return "at least " + with_unit(f"{row.low:g}", row.unit)


def meets(row, value):
    return ((row.low is None or value >= row.low) and (row.high is None or value <= row.high))


def source(row):
    if row.config == "vco_core":
        return EXTRACTED
    return SOURCES.get(row.bench, "schematic")


def status(row, values, expected, pending):
    """Met, missed or not measured, with pending and stretch marks."""
    measured = [value for _, value in values if value is not None]
    if len(measured) < expected or not measured:
        text = "not measured" if not measured else f"{len(measured)} of {expected} measured"
    else:
        text = "met" if all(meets(row, value) for value in measured) else "missed"
    marks = [mark for mark, on in (("stretch", row.stretch), ("pending", pending)) if on]
    return text + (f" ({', '.join(marks)})" if marks else "")


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


# SECTIONS

def figure_lines(configuration, values, pending, label):
    lines, open_rows = [], []
    for row in configuration["rows"]:
        got = values.get(row.name, [])
        reason = pending_reason(pending, configuration["name"], row.name)
        if reason:
            open_rows.append((configuration["name"], row.name, reason))
        base = [f"{row.name}", row.about]
        tail = [limit_text(row)]
        if row.samples:
            corner = (row.corners or ["tt"])[0]
            found = [(where, value) for where, value, _ in got if where.startswith(corner + " sample")]
            measured = [value for _, value in found if value is not None]
            figure = ("not measured" if not measured else
                      with_unit(f"{number(min(measured))} to {number(max(measured))}", row.unit))
            lines.append(base + [f"{corner}, {row.samples} samples", figure] + tail
                         + [status(row, found, row.samples, reason), source(row), label])
            continue
        found = {where: value for where, value, _ in got}
        corners = row.corners or configuration["corners"]
        wheres = corners + [where for where in found if where not in corners]
        for index, where in enumerate(wheres):
            value = found.get(where)
            figure = "not measured" if value is None else with_unit(number(value), row.unit)
            about = base if index == 0 else [row.name, ""]
            lines.append(about + [where, figure] + tail
                         + [status(row, [(where, value)], 1, reason), source(row), label])
    return lines, open_rows


def corner_table(configuration):
    corners = configuration["limits"].get("corner", [])
    lines = []
    for corner in corners:
        passives = ", ".join(f"{kind} {corner[kind]}" for kind in ("res", "cap", "hbt") if kind in corner)
        lines.append([corner["name"], corner.get("process", ""), f"{corner['vdd']:g} V",
                      f"{corner['temp']:g} C", passives or "typical"])
    return table(["Corner", "Process", "Supply", "Temperature", "Passives"], lines)


def per_corner(runs, corners, name, scale=1.0):
    cells = []
    for corner in corners:
        value = runs.get(corner, {}).get(name)
        cells.append("not measured" if value is None else number(value * scale))
    return cells


def block_figures(signoff, corners):
    """The model bench's block figures, and Kvco at mid-rail."""
    model = bench_runs(signoff, "shale_lock", "model")
    lines = []
    for name, what, scale, unit in BLOCK_FIGURES:
        lines.append([what, unit] + per_corner(model, corners, name, scale) + ["model bench, block runs"])
    kvco = {corner: figures.get("kvco_mhz_per_v") for corner, figures in model.items()}
    where = "model bench, block runs"
    if not any(value is not None for value in kvco.values()):
        bands = bench_runs(signoff, "shale_lock", "vco_bands")
        kvco = {corner: figures.get("kvco_mhz_per_v") for corner, figures in bands.items()}
        where = "vco_bands, code 8 at vdd/2 +/- 50 mV"
    lines.append(["Kvco at mid-rail", "MHz/V"]
                 + ["not measured" if kvco.get(corner) is None else number(kvco[corner]) for corner in corners]
                 + [where])
    return table(["Figure", "Unit"] + corners + ["Source"], lines), bool(model)


def lock_times(values, corners):
    got = {where: value for where, value, _ in values.get("lock_time", [])}
    return ", ".join(f"{number(got[c])} us at {c}" if got.get(c) is not None else f"not measured at {c}"
                     for c in corners)


def render(label, root, signoff, noise_folder=None, noise_label=None):
    configurations = [read_configuration(root, name) for name in CONFIGS]
    values = {name: read_values(signoff / name / "spec" / "values.csv") for name in CONFIGS}
    pending = read_pending(root / "signoff" / "pending")
    diagram = block_diagram(root / "README.md")
    macro = configurations[0]
    corners = macro["corners"]

    lines, open_rows = [], []
    for configuration in configurations:
        more_lines, more_open = figure_lines(configuration, values[configuration["name"]], pending, label)
        lines += more_lines
        open_rows += more_open

    blocks, model_ran = block_figures(signoff, corners)
    flow = bench_runs(signoff, "shale_lock", "logic_flow")
    logic_ua = next((figures["logic_idd_ua"] for figures in flow.values() if "logic_idd_ua" in figures), None)
    locks = bench_runs(signoff, "shale_lock", "pll_lock")
    # vco_noise feeds no row, so signoff run leaves it out; its figures may come from a run of its own
    noise = bench_runs(signoff, "shale_lock", "vco_noise")
    if noise_folder is not None:
        noise = bench_runs(noise_folder.parent, noise_folder.name, "vco_noise")

    out = []
    out.append("# Shale-lock datasheet\n")
    out.append(f"This file is generated by shale_lock/datasheet.py from the spec/values.csv of the "
               f"{label}, and must not be edited by hand.\n")

    out.append("## Description\n")
    out.append("Shale-lock is a charge-pump PLL macro that clocks a microcontroller on IHP SG13G2 at "
               "1.2 V. It multiplies a 10 MHz reference by N = 8 to 20 and drives 80 to 200 MHz into "
               "200 fF. At every enable a 4-bit binary search picks the VCO band, so nothing is trimmed "
               "or stored, and the loop then locks. The VCO is a five-stage current-starved ring whose "
               "starving current is the sum of a floor, a V-to-I on vctrl and a binary-weighted band "
               "DAC. Every device is sg13_lv.\n")
    out.append("Each figure below is marked with its source: the real-number model, the hand-written "
               "schematics with the drawn VCO core extracted, the extracted core alone, the RTL or the "
               "routed logic.\n")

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
    bands = [f"{locks[c]['band_code']:.0f} at {c}" for c in corners
             if c in locks and "band_code" in locks[c]]
    out.append(f"Measured lock time from en, N = 16 (pll_lock, schematic, core extracted): "
               f"{lock_times(values['shale_lock'], corners)}."
               + (f" Calibration picked band {', '.join(bands)}." if bands else "") + "\n")

    out.append("## Figures\n")
    out.append("The table holds every row of signoff/shale_lock.toml and signoff/vco_core.toml with its "
               "limit. A row that stands in signoff/pending is marked pending, and a stretch row gates "
               "nothing. A mismatch row shows the range of its samples.\n")
    out.append(table(["Row", "What it is", "Corner", "Figure", "Limit", "Status", "Source", "Run"], lines) + "\n")
    if open_rows:
        out.append("Pending rows and their reasons:\n")
        out.append("\n".join(f"- {config}:{name}: {reason}" for config, name, reason in open_rows) + "\n")

    out.append("## Block figures\n")
    if not model_ran:
        out.append("The model bench did not run in this run, so its block figures are not measured.\n")
    out.append(blocks + "\n")
    if logic_ua is None:
        out.append("The logic's current at 160 MHz is not measured in this run (logic_flow did not print it).\n")
    else:
        out.append(f"The routed logic draws {number(logic_ua)} uA at 160 MHz, typical "
                   f"(logic_flow, the flow's power report of the routed logic).\n")

    out.append("## Period jitter (estimate)\n")
    out.append("ngspice has no periodic noise analysis, so the VCO's period jitter at the locked point "
               "(N = 16, 160 MHz) is an estimate: the noise of the starving current and of one ring stage "
               "held at its switching point, from .noise, is turned into period jitter through the measured "
               "Kvco and the stage current (benches/vco_noise.sp). It covers the VCO and its bias chain, not "
               "the pump or the filter.\n")
    if noise and noise_label:
        out.append(f"These figures come from the {noise_label}, not from the {label}.\n")
    if noise:
        out.append(table(["Figure", "Unit"] + corners + ["Source"], [
            ["Period jitter, rms", "ps"] + per_corner(noise, corners, "period_jitter_ps")
            + ["schematic, core extracted, estimate"],
            ["from the starving current", "ps"] + per_corner(noise, corners, "jitter_bias_ps") + [""],
            ["from the ring stages", "ps"] + per_corner(noise, corners, "jitter_ring_ps") + [""],
            ["Band", ""] + per_corner(noise, corners, "band_code") + [""],
            ["Kvco at the locked point", "MHz/V"] + per_corner(noise, corners, "kvco_mhz_per_v") + [""],
        ]) + "\n")
    else:
        out.append("vco_noise did not run in this run, so the estimate is not measured.\n")

    out.append("## Plots\n")
    out.append("The 16 bands over vctrl at each corner, from the model bench's band tables:\n")
    out.append("![Band table](band_table.png)\n")
    out.append("vctrl and the band code of pll_lock at tt, from enable to the end of its figure window:\n")
    out.append("![Lock transient](lock_transient.png)\n")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shale_lock.datasheet")
    parser.add_argument("--run", required=True, help="the run that made the figures")
    parser.add_argument("--signoff", required=True, type=Path, help="signoff's output folder")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--root", type=Path, default=ROOT, help="project root with signoff/ and README.md")
    parser.add_argument("--noise", type=Path, help="a signoff sim folder with vco_noise runs, which signoff run leaves out")
    parser.add_argument("--noise-run", help="the run that made the vco_noise folder")
    args = parser.parse_args(argv)
    try:
        if (args.noise is None) != (args.noise_run is None):
            parser.error("--noise and --noise-run go together")
        text = render(args.run, args.root, args.signoff, args.noise, args.noise_run)
    except (DatasheetError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
