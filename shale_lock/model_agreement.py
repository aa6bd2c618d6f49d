import re
import subprocess
import sys
from pathlib import Path

from shale_lock import measure, model_bench, model_blocks

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "pll_lock.sp"
CALIB = ROOT / "spice" / "calib.spice"
N = 16
TAIL_S = 0.2e-6  # run end after lock first rises
TAIL = f"{TAIL_S * 1e6:g}u"
NO_LOCK_END_S = 15.4e-6  # the deck's run end when lock never rises


def with_root(text, folder):
    """The text with $ROOT set, and each project file it includes copied the same way into folder.

    signoff sets $ROOT in a deck and its includes; a command bench runs ngspice itself, so it
    sets it here, and the d_cosim library's path in spice/calib.spice among them.
    """
    def copy_include(match):
        source = Path(match.group(1).replace("$ROOT", str(ROOT)))
        if not source.is_file():
            raise model_bench.ModelError(f"{source}: included by {DECK.name} but missing")
        target = folder / source.name
        target.write_text(source.read_text().replace("$ROOT", str(ROOT)))
        return f".include {target}"

    text = re.sub(r"^\.include\s+(\$ROOT/\S+)", copy_include, text, flags=re.M | re.I)
    return text.replace("$ROOT", str(ROOT))


def transistor_deck(setting, folder):
    """pll_lock's deck with the run ending 0.2 us after lock first rises."""
    lines = DECK.read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    body, count = re.subn(r"^\.csparam lock_tail = \S+", f".csparam lock_tail = {TAIL}", body, flags=re.M)
    if count != 1:
        raise model_bench.ModelError(f"{DECK.name}: no lock_tail line to set")
    body = with_root(body, folder)
    (folder / "body.sp").write_text(body + "\n")

    netlist = setting.netlist.read_text()
    (folder / "kit_cells.spice").write_text(model_blocks.kit_cells(netlist, [DECK, CALIB]))
    wrapper = [f"pll_lock at {setting.corner}, ending {TAIL} after lock",
               f".include {setting.header}", f".include {setting.netlist}",
               f".include {folder / 'kit_cells.spice'}", f".include {folder / 'body.sp'}", ".end"]
    (folder / "run.sp").write_text("\n".join(wrapper) + "\n")


def transistor_lock(setting, folder):
    """Lock time (en to lock's first rise) and band of the transistor run."""
    folder.mkdir(parents=True, exist_ok=True)
    transistor_deck(setting, folder)
    model_blocks.run_deck(folder)
    return read_lock(folder, setting.vdd)


def read_lock(folder, vdd):
    """Lock time (en to lock's first rise, us) and band code from pll_lock's trace, or None, None.

    A trace that stops before the run's end, 0.2 us after lock or at 15.4 us without one, is an error.
    """
    level = vdd / 2
    trace = measure.read_columns(folder / "pll_lock_slow.txt", ["en", "lock", "band"])
    t = trace["time"]
    start = measure.first_crossing(t, trace["en"], level, "rise")
    rises = measure.crossings(t, trace["lock"], level, "rise")
    rises = rises[rises > start]
    if len(rises) == 0:
        if t[-1] < NO_LOCK_END_S:
            raise model_bench.ModelError(f"trace ends at {t[-1] * 1e6:.3f} us with no lock, "
                                         f"before the run's end at {NO_LOCK_END_S * 1e6:.1f} us")
        return None, None
    rise = float(rises[0])
    if t[-1] < rise + TAIL_S - 1e-9:
        raise model_bench.ModelError(f"trace ends at {t[-1] * 1e6:.3f} us, before {TAIL} after lock")
    # pll_lock's deck writes the band pins already weighted and scaled to a code
    band = float(measure.np.interp(rise, t, trace["band"]))
    if abs(band - round(band)) > 0.1:
        raise model_bench.ModelError(f"band pins read {band:.3f} at lock, not a code")
    return (rise - start) * 1e6, round(band)


def lock_time_error_pct(model_us, transistor_us):
    """The model's lock time error, relative to the transistor run's lock time."""
    if not transistor_us > 0 or not model_us > 0:
        raise model_bench.ModelError(f"lock times {model_us} and {transistor_us} us: both must be positive")
    return abs(model_us - transistor_us) / transistor_us * 100


def main():
    try:
        setting = model_blocks.setting_from_environment()
        params = model_bench.run_blocks(setting.folder)
        runs = model_bench.run_model(params, 0, N, N, setting.folder / "model_sweep.log")
        model = model_bench.check_draws(runs, 0, N, N)[0][0]
        transistor_us, transistor_band = transistor_lock(setting, setting.folder / "pll_lock")
    except (model_bench.ModelError, model_blocks.ModelBlocksError, measure.MeasureError,
            subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"note: model at N = {N}: band {model['band']}, closing error {model['closing_pct']:+.2f}%, "
          f"vctrl {model['vctrl_v']:.4f} V at lock")
    if not model["locked"]:
        print("note: the model did not lock, so lock_time_error_pct has no value")
    if transistor_us is None:
        print("note: the transistor run did not lock, so lock_time_error_pct has no value")
    print(f"model_lock_time_us = {model['lock_us']:.4f}")
    if transistor_us is not None:
        print(f"transistor_lock_time_us = {transistor_us:.4f}")
        print(f"transistor_band = {transistor_band}")
    print(f"model_band = {model['band']}")
    print(f"model_closing_error_pct = {model['closing_pct']:.3f}")
    if model["locked"] and transistor_us is not None:
        print(f"lock_time_error_pct = {lock_time_error_pct(model['lock_us'], transistor_us):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
