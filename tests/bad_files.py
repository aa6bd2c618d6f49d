import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def spoil(path, how, column=None):
    """Remove, empty, cut short or garble a written wrdata file, or rename one of its columns."""
    if how == "missing":
        path.unlink()
        return
    if how == "empty":
        path.write_text("")
        return
    if how == "truncated":
        path.write_text(path.read_text()[:-30])
        return

    lines = path.read_text().splitlines(keepends=True)
    if how == "no_column":
        lines[0] = lines[0].replace(column, column[:-2] + "xx")
    elif how == "garbled":
        middle = len(lines) // 2
        lines[middle] = lines[middle].replace("e-0", "e-O", 1)
    else:
        raise ValueError(f"unknown way to spoil a file: {how}")
    path.write_text("".join(lines))


def run_post(script, run_dir, vdd="1.2", args=(), extra_env=None):
    """Runs a bench's post script on a run folder and returns the result and its printed figures."""
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_VDD=vdd, SIGNOFF_CORNER="tt", **(extra_env or {}))
    result = subprocess.run([sys.executable, f"benches/{script}", *args], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures
