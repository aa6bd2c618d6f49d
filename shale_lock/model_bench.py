import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from shale_lock import model_blocks

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "build" / "model" / "model_sweep.vvp"

DRAWS = 200
SEED = 20261225
N_FIRST = 8
N_LAST = 20
VCTRL_LOW = 0.35
VCTRL_HIGH = 0.85
LOCK_LIMIT_US = 15.0
SWEEP_LIMIT_US = 16.0  # a calibration that has not locked by then stops
REFERENCE_HZ = 10e6

RUN_LINE = re.compile(r"^run draw=(\d+) n=(\d+) locked=([01]) lock_us=(\S+) vctrl_v=(\S+) band=(\d+) "
                      r"closing_pct=(\S+)$")


class ModelError(Exception):
    pass


def run_blocks(run_dir):
    """The block runs, which write the model's parameter file."""
    params = run_dir / "model_params.txt"
    subprocess.run([sys.executable, "-m", "shale_lock.model_blocks", str(params)],
                   cwd=ROOT, check=True)
    if not params.is_file():
        raise ModelError(f"block runs left no {params}")
    return params


def run_model(params, draws, n_first, n_last, log_path):
    """Runs the compiled sweep and returns its run records."""
    if not SWEEP.is_file():
        raise ModelError(f"{SWEEP} is missing; `make model` builds it")
    command = ["vvp", "-n", str(SWEEP), f"+params={params}", f"+draws={draws}",
               f"+seed={SEED}", f"+n_first={n_first}", f"+n_last={n_last}",
               f"+lock_limit_us={LOCK_LIMIT_US}", f"+vctrl_low={VCTRL_LOW}",
               f"+vctrl_high={VCTRL_HIGH}", f"+limit_us={SWEEP_LIMIT_US}"]
    result = subprocess.run(command, capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"model sweep failed (exit {result.returncode}), see {log_path}")
    return parse_runs(result.stdout)


def parse_runs(text):
    """Run records of the sweep's output, which must end with its closing `done`."""
    runs, done = [], False
    for line in text.splitlines():
        if line.strip() == "done":
            done = True
            continue
        if not line.startswith("run "):
            continue
        if done:
            raise ModelError(f"model record after done: {line!r}")
        match = RUN_LINE.match(line.strip())
        if not match:
            raise ModelError(f"unreadable model line: {line!r}")
        draw, n, locked, lock_us, vctrl_v, band, closing = match.groups()
        try:
            runs.append({"draw": int(draw), "n": int(n), "locked": locked == "1",
                         "lock_us": float(lock_us), "vctrl_v": float(vctrl_v), "band": int(band),
                         "closing_pct": float(closing)})
        except ValueError:
            raise ModelError(f"unreadable model line: {line!r}") from None
        if not all(math.isfinite(runs[-1][key]) for key in ("lock_us", "vctrl_v", "closing_pct")):
            raise ModelError(f"model line with a value that is not a number: {line!r}")
    if not done:
        raise ModelError("model output ends without done")
    return runs


def run_fails(run):
    return (not run["locked"] or run["lock_us"] > LOCK_LIMIT_US
            or not VCTRL_LOW <= run["vctrl_v"] <= VCTRL_HIGH)


def check_draws(runs, draws, n_first, n_last):
    """Each draw's records in order of N: draw 0 every N, a process draw every N up to its first failure."""
    by_draw = {}
    for run in runs:
        by_draw.setdefault(run["draw"], []).append(run)
    if sorted(by_draw) != list(range(draws + 1)):
        missing = sorted(set(range(draws + 1)) - set(by_draw))
        extra = sorted(set(by_draw) - set(range(draws + 1)))
        raise ModelError(f"model records: draws {missing[:5]} missing, {extra[:5]} not asked for")
    every_n = list(range(n_first, n_last + 1))
    for draw, records in by_draw.items():
        got = [run["n"] for run in records]
        if got != every_n[:len(got)]:
            raise ModelError(f"draw {draw}: N = {got}, not {n_first} upwards in steps of one")
        fails = [run_fails(run) for run in records]
        if draw == 0 and len(got) != len(every_n):
            raise ModelError(f"draw 0: {len(got)} of {len(every_n)} N")
        if draw > 0 and any(fails[:-1]):
            raise ModelError(f"draw {draw}: runs on past its first failing N")
        if draw > 0 and not fails[-1] and len(got) != len(every_n):
            raise ModelError(f"draw {draw}: stops at N = {got[-1]} without a failure")
    return by_draw


def figures(runs, draws, n_first, n_last):
    """Rows of the corner (draw 0) over every N, and the draws that fail at some N."""
    by_draw = check_draws(runs, draws, n_first, n_last)

    nominal = by_draw[0]
    locked = [r for r in nominal if r["locked"]]
    result = {}
    if locked:
        result["vctrl_min_v"] = min(r["vctrl_v"] for r in locked)
        result["vctrl_max_v"] = max(r["vctrl_v"] for r in locked)
    # A run that never locked counts at the sweep's time limit, beyond the row's limit
    result["lock_time_max_us"] = max(r["lock_us"] if r["locked"] else max(r["lock_us"], SWEEP_LIMIT_US)
                                     for r in nominal)
    failed_draws = [draw for draw, records in sorted(by_draw.items())
                    if draw > 0 and run_fails(records[-1])]
    result["calibration_failures"] = len(failed_draws)
    result["unlocked_runs_nominal"] = len(nominal) - len(locked)
    return result, failed_draws


# LOOP PHASE MARGIN
# G(s) = (Icp / 2 pi) (2 pi Kvco) Z(s) / (N s), Kvco in Hz/V, with the PFD's
# sampling counted as a delay of half a reference period. Z is C2 across R in
# series with C1.

def kvco_hz(parameters, band, vctrl):
    """Slope of a band's frequency at vctrl, from the table's neighbouring points."""
    grid = np.asarray(parameters.vctrl_points)
    row = np.asarray(parameters.bands[band])
    index = int(np.clip(np.searchsorted(grid, vctrl) - 1, 0, len(grid) - 2))
    return (row[index + 1] - row[index]) / (grid[index + 1] - grid[index])


def pump_current(parameters, n, vctrl):
    """Mean of the UP and DN currents of the weight bits of n at vctrl."""
    total = 0.0
    for bit in range(model_blocks.BITS):
        if n >> bit & 1:
            up = np.interp(vctrl, parameters.pump_points, parameters.pump_up[bit])
            dn = np.interp(vctrl, parameters.pump_points, parameters.pump_dn[bit])
            total += (up + dn) / 2
    return total


def phase_margin(parameters, n, band, vctrl):
    """Crossover frequency (Hz) and phase margin (degrees) of the locked loop."""
    r = parameters.scalars["filter_r_ohm"]
    c1 = parameters.scalars["filter_c1_f"]
    c2 = parameters.scalars["filter_c2_f"]
    gain = pump_current(parameters, n, vctrl) * kvco_hz(parameters, band, vctrl) / n
    omega = 2 * math.pi * np.logspace(3, 7, 4001)
    s = 1j * omega
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    loop = gain * impedance / s * np.exp(-s / (2 * REFERENCE_HZ))
    above = np.nonzero(np.abs(loop) >= 1)[0]
    if len(above) == 0 or above[-1] == len(omega) - 1:
        raise ModelError(f"N = {n}: no unity-gain crossing between 1 kHz and 10 MHz")
    cross = above[-1]
    return omega[cross] / (2 * math.pi), 180 + math.degrees(np.angle(loop[cross]))


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        params = run_blocks(run_dir)
        runs = run_model(params, DRAWS, N_FIRST, N_LAST, run_dir / "model_sweep.log")
        result, failed_draws = figures(runs, DRAWS, N_FIRST, N_LAST)
        parameters = model_blocks.read_parameters(params)
        margins = [(run["n"], *phase_margin(parameters, run["n"], run["band"], run["vctrl_v"]))
                   for run in runs if run["draw"] == 0 and run["locked"]]
    except (ModelError, model_blocks.ModelBlocksError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for run in runs:
        if run["draw"] == 0:
            print(f"note: N = {run['n']}: band {run['band']}, closing error {run['closing_pct']:+.2f}%, "
                  f"vctrl {run['vctrl_v']:.4f} V, lock {run['lock_us']:.2f} us"
                  + ("" if run["locked"] else ", not locked"))
    if failed_draws:
        print(f"note: draws failing, each stopped at its first failing N: {' '.join(map(str, failed_draws[:20]))}")
    print(f"note: {DRAWS} process draws, seed {SEED}, N = {N_FIRST} to {N_LAST}")
    if margins:
        worst = min(margins, key=lambda item: item[2])
        print(f"note: loop phase margin {min(m for _, _, m in margins):.1f} to "
              f"{max(m for _, _, m in margins):.1f} deg, crossover {min(f for _, f, _ in margins) / 1e3:.0f} "
              f"to {max(f for _, f, _ in margins) / 1e3:.0f} kHz, lowest at N = {worst[0]}")
        result["loop_phase_margin_min_deg"] = worst[2]
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
