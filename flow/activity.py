#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_flow  # noqa: E402
from logic_flow import ACTIVITY_VCD as VCD  # noqa: E402
from logic_flow import ROOT, RESULTS, FlowError  # noqa: E402

ACTIVITY = VCD.parent
PARAMS = ROOT / "tests" / "cases" / "logic_bench_params.txt"
TESTBENCH = ROOT / "flow" / "activity_tb.sv"
MODEL = [ROOT / "model" / "pll_loop.sv", ROOT / "model" / "pll_analog.sv"]
WINDOWS = 2


def cell_models():
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]


# SDF FOR ICARUS

def depth_change(line):
    bare = re.sub(r"\\.", "", line)
    return bare.count("(") - bare.count(")")


def icarus_sdf(text):
    """OpenSTA's SDF cut down to the cells' unconditional IOPATH delays.

    Icarus rejects header triples without a typical value and COND entries,
    ignores timing checks, and reads the output port hold as the HOLD keyword
    in an INTERCONNECT. Wire delays here are a few ps, under the cell models'
    10 ps precision, so INTERCONNECT is dropped as a whole. A cell left with
    no IOPATH (the top cell) is dropped too.
    """
    lines = text.splitlines()
    if not lines or not lines[0].strip().startswith("(DELAYFILE"):
        raise FlowError("SDF does not start with DELAYFILE")
    header, cells, cell = [], [], None
    skip_depth = 0
    depth = 0
    for line in lines:
        stripped = line.strip()
        change = depth_change(line)
        if skip_depth:
            skip_depth += change
            depth += change
            continue
        dropped = (stripped.startswith(("(VOLTAGE", "(PROCESS", "(TEMPERATURE", "(INTERCONNECT"))
                   or stripped.startswith(("(COND", "(TIMINGCHECK")))
        if dropped:
            skip_depth = change
            depth += change
            continue
        if depth == 1 and stripped.startswith("(CELL"):
            cell = []
        if cell is not None:
            cell.append(line)
        elif not (depth == 1 and change < 0):
            header.append(line)
        depth += change
        if cell is not None and depth == 1:
            if any(entry.strip().startswith("(IOPATH") for entry in cell):
                cells.append(cell)
            cell = None
    if depth != 0 or cell is not None:
        raise FlowError("SDF parentheses do not balance")
    if not cells:
        raise FlowError("SDF holds no IOPATH delay")
    return "\n".join(header + [line for cell in cells for line in cell] + [")"]) + "\n"


# SIMULATION LOG

def run_summary(log):
    """Lock time and dumped span from the testbench's log, which must end cleanly."""
    if re.search(r"^(FATAL|ERROR|SDF ERROR|SDF WARNING)", log, re.M):
        raise FlowError("the activity simulation reported an error")
    lock = re.search(r"^lock_us = (\S+) band = (\d+) n_div = (\d+)", log, re.M)
    dump = re.search(r"^dump_ns = (\S+) windows = (\d+)", log, re.M)
    if not lock or not dump:
        raise FlowError("the activity simulation did not reach lock and the end of its dump")
    try:
        return {"lock_us": float(lock.group(1)), "band": int(lock.group(2)),
                "dump_ns": float(dump.group(1)), "windows": int(dump.group(2))}
    except ValueError as error:
        raise FlowError(f"garbled activity summary: {error}") from error


# RUN

def main():
    netlist = RESULTS / "6_final.v"
    if not netlist.is_file():
        raise FlowError(f"{netlist} is missing")
    ACTIVITY.mkdir(parents=True, exist_ok=True)
    logic_flow.ANALYSIS.mkdir(parents=True, exist_ok=True)
    VCD.unlink(missing_ok=True)

    sdf = ACTIVITY / "calib_typ.sdf"
    logic_flow.openroad(logic_flow.liberty("typ"), "sdf", "sdf_typ.log", FLOW_SDF=str(sdf))
    icarus = ACTIVITY / "calib_typ_icarus.sdf"
    icarus.write_text(icarus_sdf(sdf.read_text()))

    # The netlist names a port ref, which SystemVerilog reserves.
    wrapper = ACTIVITY / "calib_netlist.v"
    wrapper.write_text(f'`begin_keywords "1364-2005"\n`include "{netlist}"\n`end_keywords\n')

    image = ACTIVITY / "activity_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-gspecify", "-o", str(image), str(TESTBENCH), *map(str, MODEL),
         *map(str, cell_models()), str(wrapper)],
        capture_output=True, text=True)
    (ACTIVITY / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise FlowError(f"iverilog failed, see {ACTIVITY / 'compile.log'}")

    partial = VCD.with_suffix(".partial")
    start = time.monotonic()
    sim = subprocess.run(
        ["vvp", "-n", str(image), "-sdf-warn", f"+params={PARAMS}", f"+sdf={icarus}",
         f"+vcd={partial}", f"+windows={WINDOWS}"],
        cwd=ACTIVITY, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = sim.stdout + sim.stderr
    (ACTIVITY / "simulation.log").write_text(log)
    if sim.returncode != 0:
        raise FlowError(f"vvp failed, see {ACTIVITY / 'simulation.log'}")
    summary = run_summary(log)
    if summary["windows"] != WINDOWS:
        raise FlowError(f"dumped {summary['windows']} windows, not {WINDOWS}")
    partial.rename(VCD)
    print(f"activity: lock {summary['lock_us']:.4f} us after en in band {summary['band']}, "
          f"{summary['dump_ns']:.0f} ns dumped, simulation {seconds:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError) as error:
        print(f"activity: {error}", file=sys.stderr)
        sys.exit(1)
