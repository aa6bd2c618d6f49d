"""Minutes of one core that each bench of a sign-off run took, for the README's CPU table."""
import argparse
import sys
from pathlib import Path

LOGS = ("run.log", "command.log")


def run_seconds(folder):
    """Wall time of one single-threaded run, from its command file to the end of its log."""
    for name in LOGS:
        log = folder / name
        command = folder / (name + ".cmd")
        if log.is_file() and command.is_file():
            seconds = log.stat().st_mtime - command.stat().st_mtime
            if seconds < 0:
                raise ValueError(f"{log}: ends before its command file was written")
            return seconds
    return None


def bench_runs(spec):
    """Seconds of every run of every bench under a sign-off run's spec folder."""
    runs = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            seconds = run_seconds(run)
            if seconds is None:
                raise ValueError(f"{run}: no log with its command file")
            runs.setdefault(bench.name, []).append(seconds)
    if not runs:
        raise ValueError(f"{spec}: no bench runs")
    return runs


def fault_runs(faults):
    """Seconds of every planted fault's rerun, which starts after every bench has finished."""
    runs = {}
    if not faults.is_dir():
        return runs
    for fault in sorted(p for p in faults.iterdir() if p.is_dir()):
        seconds = run_seconds(fault)
        if seconds is None:
            raise ValueError(f"{fault}: no log with its command file")
        runs[f"fault {fault.name}"] = [seconds]
    return runs


def table(runs):
    lines = ["| Bench | Runs | Minutes a run | Minutes in all |", "|---|---|---|---|"]
    total = 0.0
    for bench, seconds in runs.items():
        low, high = min(seconds) / 60, max(seconds) / 60
        each = f"{low:.1f}" if round(low, 1) == round(high, 1) else f"{low:.1f} to {high:.1f}"
        lines.append(f"| {bench} | {len(seconds)} | {each} | {sum(seconds) / 60:.1f} |")
        total += sum(seconds)
    lines.append(f"| all benches | {sum(len(s) for s in runs.values())} | | {total / 60:.1f} |")
    return "\n".join(lines), total / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a sign-off run folder, for example build/signoff/shale_lock")
    args = parser.parse_args(argv)
    try:
        runs = bench_runs(args.run / "spec")
        text, _ = table(runs)
        faults = fault_runs(args.run / "faults")
    except (OSError, ValueError) as error:
        sys.exit(f"cpu_minutes: {error}")
    print(text)
    if faults:
        print()
        print(table(faults)[0].replace("all benches", "all faults"))


if __name__ == "__main__":
    main()
