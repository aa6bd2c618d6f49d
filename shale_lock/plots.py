import argparse
import math
import sys
from pathlib import Path

import numpy as np

from shale_lock import measure

CORNERS = ("tt", "slow", "fast")
CODES = 16
VCTRL_WINDOW = (0.35, 0.85)
OUTPUT_RANGE = (80.0, 200.0)  # MHz
SIZE_LIMIT = 100_000  # bytes


class PlotError(Exception):
    """An input that a plot needs is missing or garbled."""


def read_band_table(path):
    """vctrl points and the 16 bands' frequencies in Hz from a model parameter file."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    points, bands = None, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "vctrl_points":
                count = int(words[1])
                points = [float(word) for word in words[2:]]
                if len(points) != count:
                    raise PlotError(f"{path}:{number}: {len(points)} vctrl points, {count} announced")
            elif words[0] == "band":
                bands[int(words[1])] = [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise PlotError(f"{path}:{number}: unreadable line {line!r}") from None
    if points is None:
        raise PlotError(f"{path}: no vctrl_points line")
    if sorted(bands) != list(range(CODES)):
        raise PlotError(f"{path}: bands {sorted(bands)}, 0 to {CODES - 1} needed")
    for code, row in bands.items():
        if len(row) != len(points) or not all(math.isfinite(value) and value > 0 for value in row):
            raise PlotError(f"{path}: band {code} does not give one positive frequency a vctrl point")
    return np.array(points), np.array([bands[code] for code in range(CODES)])


def params_path(signoff, corner):
    return Path(signoff) / "shale_lock" / "spec" / "model" / corner / "model_params.txt"


def band_table_plot(tables, out, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(tables), figsize=(9, 3.2), sharey=True, dpi=90)
    axes = np.atleast_1d(axes)
    colours = plt.cm.viridis(np.linspace(0, 0.95, CODES))
    for axis, (corner, (points, bands)) in zip(axes, tables.items()):
        axis.axvspan(*VCTRL_WINDOW, color="0.92", lw=0)
        axis.axhspan(*OUTPUT_RANGE, color="0.85", alpha=0.5, lw=0)
        for code in range(CODES):
            axis.plot(points, bands[code] / 1e6, color=colours[code], lw=1)
        axis.text(points[-1], bands[-1][-1] / 1e6, " 15", fontsize=7, va="center")
        axis.text(points[-1], bands[0][-1] / 1e6, " 0", fontsize=7, va="center")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("Frequency (MHz)", fontsize=8)
    figure.text(0.99, 0.01, note, fontsize=6, ha="right", va="bottom", color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def lock_transient_plot(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    slow = measure.read_columns(Path(run) / "pll_lock_slow.txt", ["en", "lock", "band"])
    window = measure.read_columns(Path(run) / "pll_lock_window.txt", ["vctrl"])

    # Thin the trace to a few thousand points. Its ripple stays in the
    # envelope drawn from each bin's extremes.
    t, vctrl = window["time"], window["vctrl"]
    bins = max(1, len(t) // 2000)
    usable = len(t) // bins * bins
    t_bins = t[:usable].reshape(-1, bins)[:, 0]
    low = vctrl[:usable].reshape(-1, bins).min(axis=1)
    high = vctrl[:usable].reshape(-1, bins).max(axis=1)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True, dpi=90,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.fill_between(t_bins * 1e6, low, high, color="tab:blue", lw=0.6)
    top.axhspan(*VCTRL_WINDOW, color="0.92", lw=0, zorder=0)
    top.set_ylabel("vctrl (V)", fontsize=8)
    top.grid(True, lw=0.3)

    code = np.round(slow["band"])
    bottom.step(slow["time"] * 1e6, code, where="post", color="tab:green", lw=1, label="band")
    level = np.max(slow["en"]) / 2
    locked = slow["lock"] > level
    bottom.fill_between(slow["time"] * 1e6, 0, 16 * locked, step="post", color="tab:orange",
                        alpha=0.25, lw=0, label="lock high")
    bottom.set_ylim(-0.5, 16)
    bottom.set_yticks([0, 4, 8, 12, 15])
    bottom.set_ylabel("Band code", fontsize=8)
    bottom.set_xlabel("Time from the start of the run (us)", fontsize=8)
    bottom.legend(fontsize=7, loc="upper right")
    bottom.grid(True, lw=0.3)
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def check_size(path):
    size = Path(path).stat().st_size
    if size > SIZE_LIMIT:
        raise PlotError(f"{path}: {size} bytes, over {SIZE_LIMIT}")


def parse_params(items):
    """CORNER=PATH overrides of the model bench's parameter files."""
    paths = {}
    for item in items:
        corner, _, path = item.partition("=")
        if corner not in CORNERS or not path:
            raise PlotError(f"--params {item!r}: give CORNER=PATH with a corner of {', '.join(CORNERS)}")
        paths[corner] = Path(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shale_lock.plots")
    parser.add_argument("--signoff", required=True, type=Path, help="signoff's output folder")
    parser.add_argument("--out", required=True, type=Path, help="folder for the PNG files")
    parser.add_argument("--params", action="append", default=[], metavar="CORNER=PATH",
                        help="band table of a corner in place of the model bench's model_params.txt")
    args = parser.parse_args(argv)
    try:
        overrides = parse_params(args.params)
        tables = {corner: read_band_table(overrides.get(corner, params_path(args.signoff, corner)))
                  for corner in CORNERS}
        args.out.mkdir(parents=True, exist_ok=True)
        bands_png = args.out / "band_table.png"
        note = ("band tables from " + ", ".join(str(path) for path in overrides.values())
                if overrides else "band tables from the model bench's model_params.txt")
        band_table_plot(tables, bands_png, note)
        check_size(bands_png)
        lock_png = args.out / "lock_transient.png"
        lock_transient_plot(args.signoff / "shale_lock" / "spec" / "pll_lock" / "tt", lock_png)
        check_size(lock_png)
    except (PlotError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
