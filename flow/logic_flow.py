#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "calib" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "calib" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "calib" / "base"
ANALYSIS = WORK / "logic_flow"
ACTIVITY_VCD = WORK / "activity" / "calib_locked.vcd"
VCD_SCOPE = "activity_tb/dut/logic_core"

SUPPLY_V = 1.2

# A smaller share means that the VCD scope missed the netlist and OpenSTA's
# default activity filled in.
MIN_ANNOTATED_SHARE = 0.95


class FlowError(Exception):
    pass


# REPORT PARSING

def worst_slacks(text):
    """Setup and hold worst slack from report_worst_slack -max and -min."""
    found = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.M):
        try:
            found[kind] = float(value)
        except ValueError as error:
            raise FlowError(f"garbled worst slack {value!r}") from error
        # OpenSTA prints INF where no path is constrained.
        if not math.isfinite(found[kind]):
            raise FlowError(f"worst slack {kind} is {value}, so nothing was timed")
    if set(found) != {"max", "min"}:
        raise FlowError("worst setup or hold slack missing from the timing report")
    return found["max"], found["min"]


def worst_over_corners(slacks):
    """Worst setup and worst hold over (setup, hold) pairs, one a corner."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def total_power_w(text):
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if not match:
        raise FlowError("total power missing from the power report")
    try:
        total = float(match.group(4))
    except ValueError as error:
        raise FlowError(f"garbled total power {match.group(4)!r}") from error
    if total <= 0.0:
        raise FlowError(f"total power {total} W is not positive")
    return total


def annotated_share(text):
    """Share of pins that read_vcd annotated, from report_activity_annotation.

    The report lists one count a source of activity (vcd, unannotated and
    others) after the reader's own 'Annotated N pin activities.' line.
    """
    start = re.search(r"^Annotated (\d+) pin activities\.\s*$", text, re.M)
    if not start:
        raise FlowError("read_vcd annotated nothing")
    counts = {}
    for origin, count in re.findall(r"^(\w+)\s+(\d+)\s*$", text[start.end():], re.M):
        if origin in counts:
            break
        counts[origin] = int(count)
    total = sum(counts.values())
    if "vcd" not in counts or total == 0:
        raise FlowError("activity annotation report missing")
    if counts["vcd"] != int(start.group(1)):
        raise FlowError(f"read_vcd annotated {start.group(1)} pins, the report counts {counts['vcd']}")
    return counts["vcd"] / total


def supply_current_ua(total_w):
    return total_w / SUPPLY_V * 1e6


def route_violations(drc_report, route_log):
    """Violations left by the detailed router, from its DRC report and its log.

    The report lists one 'violation type' entry a violation and is empty when
    none is left. The log's last DRT-0199 line must agree with it.
    """
    entries = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("the detailed router's log has no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"router log says {counts[-1]} violations, its report lists {entries}")
    return entries


# TOOL RUNS

def openroad(liberty, mode, log_name, **settings):
    env = dict(os.environ, FLOW_RESULTS=str(RESULTS), FLOW_LIBERTY=str(liberty), FLOW_MODE=mode, **settings)
    result = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "timing.tcl")],
        cwd=ANALYSIS, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (ANALYSIS / log_name).write_text(log)
    if result.returncode != 0 or re.search(r"^\[ERROR", log, re.M):
        raise FlowError(f"openroad {mode} run failed, see {ANALYSIS / log_name}")
    return log


def liberty(corner):
    lib_dir = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib"
    name = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
            "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
            "typ": "sg13g2_stdcell_typ_1p20V_25C.lib"}[corner]
    return lib_dir / name


def locked_current_ua():
    """The logic's current at 160 MHz from the power report on the locked loop's activity."""
    log = openroad(liberty("typ"), "activity", "activity_typ.log",
                   FLOW_VCD=str(ACTIVITY_VCD), FLOW_VCD_SCOPE=VCD_SCOPE)
    share = annotated_share(log)
    if share < MIN_ANNOTATED_SHARE:
        raise FlowError(f"the VCD annotated {share:.1%} of the pins, check its scope")
    return supply_current_ua(total_power_w(log)), share


def check_results():
    for path in (RESULTS / "6_final.odb", RESULTS / "6_final.spef", ACTIVITY_VCD):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    ANALYSIS.mkdir(parents=True, exist_ok=True)


def write_power_file():
    """build/flow/logic_power.txt, which `make flow` builds and pll_lock_post reads."""
    power = WORK / "logic_power.txt"
    power.unlink(missing_ok=True)
    check_results()
    idd_ua, _ = locked_current_ua()
    power.write_text(f"logic_idd_ua = {idd_ua:.2f}\n")


def main():
    make = subprocess.run(["make", "-s", "flow"], cwd=ROOT, stdout=sys.stderr)
    if make.returncode != 0:
        raise FlowError("make flow failed")
    check_results()

    setup, hold = worst_over_corners(
        [worst_slacks(openroad(liberty(corner), "timing", f"timing_{corner}.log")) for corner in ("slow", "fast")])

    violations = route_violations((REPORTS / "5_route_drc.rpt").read_text(),
                                  (LOGS / "5_2_route.log").read_text())

    default_ua = supply_current_ua(total_power_w(openroad(liberty("typ"), "power", "power_typ.log")))
    idd_ua, share = locked_current_ua()

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"logic_idd_ua = {idd_ua:.2f}")
    print(f"logic_idd_default_activity_ua = {default_ua:.2f}")
    print(f"activity_annotated_pct = {100.0 * share:.1f}")

if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--power-file"]:
            write_power_file()
        else:
            main()
    except (FlowError, OSError, KeyError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
