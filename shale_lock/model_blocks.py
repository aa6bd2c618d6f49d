import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from shale_lock import measure

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

CODES = 16
BITS = 5
VCTRL_POINTS = (0.0, 0.20, 0.35, 0.50, 0.65, 0.80, 0.95)
PUMP_POINTS = (0.20, 0.35, 0.50, 0.65, 0.80, 0.95)
MISMATCH_SAMPLES = 8
MISMATCH_VCTRL = 0.50
MISMATCH_BIT = 4  # N = 16
FILTER_FREQUENCIES = (20e3, 200e3, 2e6)  # below, near and above the zero at 190 kHz

SCALARS = ("pfd_reset_s", "filter_r_ohm", "filter_c1_f", "filter_c2_f", "hold_v",
           "sigma_ring", "sigma_step", "sigma_up", "sigma_dn")

# Lowest band frequency expected at any corner, which sizes the nominal
# schedule's slots. The slow corner gives about 45 MHz at vctrl 0 V, 11 MHz
# a code and 50 MHz/V above 0.35 V (vco_bands). The constants sit under
# those, and the estimate takes another 10% off.
FLOOR_HZ = 44e6
STEP_HZ = 10.5e6
GAIN_HZ_PER_V = 40e6
ESTIMATE_MARGIN = 0.9
# A mismatch sample's slot is sized from 0.9 of the nominal band, so a band
# may sit 15% low (five sigma_ring at slow) before its slot is too short.
MISMATCH_MARGIN = 0.9
RETRY_MARGIN = 0.5  # a slot run again has room for half the slowest band found
SETTLE = (12e-9, 12e-9)  # after a code change and after a vctrl change, as in vco_core_bands.sp

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# LOG LINES THAT VOID A RUN
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"failed!|^Too (few|many) parameters for subcircuit|no whole vco_out period|"
                   r"Cannot open shared library|failed to load simulation binary", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class ModelBlocksError(Exception):
    """A block run or a parameter file that cannot give the model a valid value."""


# PARAMETER FILE

@dataclass
class Parameters:
    corner: str
    vdd: float
    vctrl_points: list
    bands: list  # Hz, one row a code, one column a vctrl point
    pump_points: list
    pump_up: list  # A, one row a weight bit
    pump_dn: list
    scalars: dict = field(default_factory=dict)
    mismatch_samples: int = 0


def _number(value):
    return f"{value:.6e}"


def _check_finite(name, values):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelBlocksError(f"{name}: value {value!r} is not a finite number")


def check_parameters(parameters):
    """Raise ModelBlocksError naming the first missing, misshapen or non-finite value."""
    if not re.fullmatch(r"\w[\w.+-]*", parameters.corner or ""):
        raise ModelBlocksError(f"corner: {parameters.corner!r} is not a corner name")
    _check_finite("vdd", [parameters.vdd])
    tables = [("vctrl_points", [parameters.vctrl_points], None),
              ("pump_points", [parameters.pump_points], None),
              ("band", parameters.bands, CODES),
              ("pump_up", parameters.pump_up, BITS),
              ("pump_dn", parameters.pump_dn, BITS)]
    for name, rows, count in tables:
        if count is not None and len(rows) != count:
            raise ModelBlocksError(f"{name}: {len(rows)} rows, expected {count}")
        width = len(parameters.pump_points if name.startswith("pump_") else parameters.vctrl_points)
        for index, row in enumerate(rows):
            if not row or len(row) != width:
                raise ModelBlocksError(f"{name} {index}: {len(row)} values, expected {width}")
            _check_finite(f"{name} {index}", row)
    for name in SCALARS:
        if name not in parameters.scalars:
            raise ModelBlocksError(f"{name}: missing")
        _check_finite(name, [parameters.scalars[name]])
    if parameters.mismatch_samples < 1:
        raise ModelBlocksError(f"mismatch_samples: {parameters.mismatch_samples}, expected at least 1")


def format_parameters(parameters):
    check_parameters(parameters)
    lines = ["# Shale-lock block parameters for the real-number model, SI units",
             f"corner {parameters.corner}",
             f"vdd {_number(parameters.vdd)}",
             " ".join(["vctrl_points", str(len(parameters.vctrl_points))]
                      + [_number(point) for point in parameters.vctrl_points])]
    lines += [" ".join([f"band {code}"] + [_number(value) for value in row])
              for code, row in enumerate(parameters.bands)]
    lines.append(" ".join(["pump_points", str(len(parameters.pump_points))]
                          + [_number(point) for point in parameters.pump_points]))
    for name, rows in (("pump_up", parameters.pump_up), ("pump_dn", parameters.pump_dn)):
        lines += [" ".join([f"{name} {bit}"] + [_number(value) for value in row])
                  for bit, row in enumerate(rows)]
    lines += [f"{name} {_number(parameters.scalars[name])}" for name in SCALARS]
    lines.append(f"mismatch_samples {parameters.mismatch_samples}")
    return "\n".join(lines) + "\n"


def write_parameters(path, parameters):
    text = format_parameters(parameters)
    Path(path).write_text(text, encoding="ascii")


def _float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelBlocksError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelBlocksError(f"{where}: {text!r} is not finite")
    return value


def read_parameters(path):
    """Parse a parameter file, and raise ModelBlocksError on anything missing, repeated or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ModelBlocksError(f"{path}: no such file")
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise ModelBlocksError(f"{path}: cannot be read as text ({error})") from error

    records = {}
    rows = {"band": {}, "pump_up": {}, "pump_dn": {}}
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{number}"
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(" ")
        if any(not word for word in words):
            raise ModelBlocksError(f"{where}: fields must be separated by single spaces")
        name = words[0]
        if name in rows:
            if len(words) < 3:
                raise ModelBlocksError(f"{where}: {name} needs an index and values")
            if not words[1].isdigit():
                raise ModelBlocksError(f"{where}: {name} index {words[1]!r} is not a whole number")
            index = int(words[1])
            if index in rows[name]:
                raise ModelBlocksError(f"{where}: {name} {index} repeated")
            rows[name][index] = [_float(word, where) for word in words[2:]]
            continue
        if name in records:
            raise ModelBlocksError(f"{where}: {name} repeated")
        if name in ("vctrl_points", "pump_points"):
            if len(words) < 3 or not words[1].isdigit() or int(words[1]) != len(words) - 2:
                raise ModelBlocksError(f"{where}: {name} count does not match its values")
            records[name] = [_float(word, where) for word in words[2:]]
        elif name in ("corner", "vdd", "mismatch_samples") or name in SCALARS:
            if len(words) != 2:
                raise ModelBlocksError(f"{where}: {name} takes one value")
            records[name] = words[1]
        else:
            raise ModelBlocksError(f"{where}: unknown record {name!r}")

    for name in ("corner", "vdd", "vctrl_points", "pump_points", "mismatch_samples", *SCALARS):
        if name not in records:
            raise ModelBlocksError(f"{path}: {name} missing")
    for name, count in (("band", CODES), ("pump_up", BITS), ("pump_dn", BITS)):
        missing = [index for index in range(count) if index not in rows[name]]
        extra = sorted(set(rows[name]) - set(range(count)))
        if missing or extra:
            raise ModelBlocksError(f"{path}: {name} rows missing {missing} or out of range {extra}")
    if not records["mismatch_samples"].isdigit():
        raise ModelBlocksError(f"{path}: mismatch_samples {records['mismatch_samples']!r} is not a count")

    parameters = Parameters(
        corner=records["corner"],
        vdd=_float(records["vdd"], f"{path}: vdd"),
        vctrl_points=records["vctrl_points"],
        bands=[rows["band"][code] for code in range(CODES)],
        pump_points=records["pump_points"],
        pump_up=[rows["pump_up"][bit] for bit in range(BITS)],
        pump_dn=[rows["pump_dn"][bit] for bit in range(BITS)],
        scalars={name: _float(records[name], f"{path}: {name}") for name in SCALARS},
        mismatch_samples=int(records["mismatch_samples"]))
    check_parameters(parameters)
    return parameters


# STATISTICS

def relative_spread(values, references):
    """Root-mean-square of values/reference - 1, pooled, about the references rather than the mean."""
    values = np.asarray(values, dtype=float)
    references = np.broadcast_to(np.asarray(references, dtype=float), values.shape)
    if values.size == 0 or np.any(references == 0) or not np.all(np.isfinite(values)):
        raise ModelBlocksError("spread needs finite values and nonzero references")
    return float(np.sqrt(np.mean((values / references - 1.0) ** 2)))


def band_spread(samples, nominal):
    """sigma_ring and sigma_step of sample band frequencies (samples x codes) against the nominal column."""
    samples = np.asarray(samples, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != nominal.size or nominal.size < 2:
        raise ModelBlocksError(f"band spread: samples of shape {samples.shape} against {nominal.size} codes")
    steps = np.diff(samples, axis=1)
    nominal_steps = np.diff(nominal)
    return relative_spread(samples, nominal), relative_spread(steps, nominal_steps)


def solve_filter(frequencies, admittances):
    """R, C1 and C2 of a series R-C1 shunted by C2, from its admittance at three or more frequencies.

    Y (1 + jwRC1) = jw(C1 + C2) - w^2 R C1 C2 is linear in a = R C1,
    b = C1 + C2 and c = R C1 C2, and each row is scaled by |Y| so every
    frequency counts alike.
    """
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    admittance = np.asarray(admittances, dtype=complex)
    if omega.size < 3 or omega.size != admittance.size or np.any(admittance == 0):
        raise ModelBlocksError("filter: needs a nonzero admittance at three or more frequencies")
    columns = np.stack([-1j * omega * admittance, 1j * omega, -omega ** 2 + 0j], axis=1)
    columns /= np.abs(admittance)[:, None]
    target = admittance / np.abs(admittance)
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    (a, b, c), *_ = np.linalg.lstsq(matrix, vector, rcond=None)
    if not (a > 0 and b > 0 and c > 0):
        raise ModelBlocksError(f"filter: no positive R, C1 and C2 fit (a={a:g}, b={b:g}, c={c:g})")
    c2 = c / a
    c1 = b - c2
    if c1 <= 0:
        raise ModelBlocksError(f"filter: C1 comes out at {c1:g} F")
    resistance = a / c1
    model = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * resistance * c1)
    error = float(np.max(np.abs(model / admittance - 1)))
    if error > 0.01:
        raise ModelBlocksError(f"filter: R, C1, C2 miss the simulated admittance by {100 * error:.2f}%")
    return resistance, c1, c2


# RUNNING NGSPICE

@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    corner: str


def setting_from_environment(environment=os.environ):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise ModelBlocksError(f"environment: {', '.join(missing)} not set")
    setting = Setting(Path(environment["SIGNOFF_DIR"]), Path(environment["SIGNOFF_HEADER"]),
                      Path(environment["SIGNOFF_NETLIST"]), _float(environment["SIGNOFF_VDD"], "SIGNOFF_VDD"),
                      environment["SIGNOFF_CORNER"])
    for path in (setting.folder, setting.header, setting.netlist):
        if not path.exists():
            raise ModelBlocksError(f"environment: {path} does not exist")
    return setting


def mismatch_header(text, seed):
    """The header with the MOS sections swapped for their mismatch sections and the seed set."""
    text, count = re.subn(r"^(\.lib\s+\S+\s+mos_(?:tt|ss|ff|sf|fs))\s*$", r"\1_mismatch", text, flags=re.M | re.I)
    if count == 0:
        raise ModelBlocksError("mismatch: the header loads no mos_xx section")
    text, count = re.subn(r"^(\.options?\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}", text, flags=re.M | re.I)
    if count == 0:
        text += f".option seed={seed}\n"
    return text


def kit_cells(netlist_text, decks):
    """Kit standard cells that the decks use and the netlist does not hold, copied from the PDK."""
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.M | re.I)}
    used = set()
    for deck in decks:
        for line in deck.read_text().splitlines():
            words = line.split(";")[0].split()
            if words and words[0].lower().startswith("x") and words[-1].lower().startswith("sg13g2_"):
                used.add(words[-1].lower())
    wanted = sorted(used - defined)
    if not wanted:
        return ""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), STDCELLS)
    if not library.is_file():
        raise ModelBlocksError(f"kit cells {wanted}: {library} not found")
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", library.read_text(), re.M | re.S | re.I):
        if match[1].lower() in wanted:
            found[match[1].lower()] = match[0]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ModelBlocksError(f"kit cells {missing} not in {library}")
    return "\n".join(found[name] for name in wanted) + "\n"


def run_deck(folder, tolerate=()):
    """Run folder/run.sp in ngspice and return its log, or raise on an error that voids it."""
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [match.group(0).strip() for match in ERROR.finditer(text)]
    errors = [error for error in errors if not any(allowed in error for allowed in tolerate)]
    if result.returncode != 0 or errors:
        reason = "; ".join(errors[:3]) or f"ngspice exit status {result.returncode}"
        raise ModelBlocksError(f"simulation failed ({reason}), see {folder / 'run.log'}")
    return text


class Runner:
    def __init__(self, setting):
        self.setting = setting
        self.folder = setting.folder / "model_blocks"
        self.folder.mkdir(parents=True, exist_ok=True)
        decks = sorted(DECKS.glob("*.sp"))
        netlist_text = setting.netlist.read_text()
        self.kit_cells = self.folder / "kit_cells.spice"
        self.kit_cells.write_text(kit_cells(netlist_text, decks))
        self.header_text = setting.header.read_text()
        self.cpu_seconds = {}

    def run(self, name, deck, vectors=(), seed=None, tolerate=()):
        """Run one deck in its own folder, with vectors passed through a control block. Returns the log."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.glob("*.dat"):
            old.unlink()
        header = self.setting.header
        if seed is not None:
            header = folder / "header.spice"
            header.write_text(mismatch_header(self.header_text, seed))

        lines = (DECKS / deck).read_text().splitlines()
        body = [line for line in lines[1:] if line.strip().lower() != ".end"]
        (folder / "body.sp").write_text("\n".join(body) + "\n")
        wrapper = [f"{name} at {self.setting.corner}" + (f", mismatch seed {seed}" if seed is not None else ""),
                   f".include {header}", f".include {self.setting.netlist}", f".include {self.kit_cells}"]
        if vectors:
            wrapper.append(".control")
            wrapper += [f"compose {vector} values " + " ".join(f"{value:.9g}" for value in values)
                        for vector, values in vectors.items()]
            wrapper.append(".endc")
        wrapper += [f".include {folder / 'body.sp'}", ".end"]
        (folder / "run.sp").write_text("\n".join(wrapper) + "\n")

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return run_deck(folder, tolerate)
        except ModelBlocksError as error:
            raise ModelBlocksError(f"{name}: {error}") from None
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.cpu_seconds[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    def table(self, name, filename, columns):
        """Columns of a wrdata file that a run wrote, by name."""
        path = self.folder / name / filename
        if not path.is_file():
            raise ModelBlocksError(f"{name}: {filename} was not written")
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if len(rows) < 2:
            raise ModelBlocksError(f"{name}: {filename} holds no data")
        header = rows[0]
        table = {}
        for column in columns:
            if column not in header:
                raise ModelBlocksError(f"{name}: {filename} has no column {column}")
            index = header.index(column)
            try:
                values = [float(row[index]) for row in rows[1:]]
            except (ValueError, IndexError):
                raise ModelBlocksError(f"{name}: {filename} is garbled") from None
            if not all(math.isfinite(value) for value in values):
                raise ModelBlocksError(f"{name}: {filename} column {column} is not finite")
            table[column] = values
        return table


def printed(name, text, names):
    values = {}
    for match in VALUE.finditer(text):
        values[match[1]] = match[2]
    result = {}
    for wanted in names:
        if wanted not in values:
            raise ModelBlocksError(f"{name}: {wanted} was not printed")
        result[wanted] = _float(values[wanted], f"{name}: {wanted}")
    return result


# BLOCK RUNS

def nominal_estimate(code, vctrl):
    return ESTIMATE_MARGIN * (FLOOR_HZ + STEP_HZ * code + GAIN_HZ_PER_V * max(vctrl - 0.35, 0.0))


def slot_frequencies(folder, slots, vdd):
    """Frequencies of the scheduled slots from a band run's records, 0 where a slot held no whole period."""
    try:
        table = measure.read_columns(folder / "vco_bands_slots.dat",
                                     ["table_code", "table_vctrl", "table_start", "table_stop"],
                                     scale="slot", least_rows=1)
        trace = measure.read_columns(folder / "vco_bands_trace.dat", ["out"])
        rises = measure.crossings(trace["time"], trace["out"], vdd / 2, "rise")
        falls = measure.crossings(trace["time"], trace["out"], vdd / 2, "fall")
        if len(table["slot"]) != len(slots):
            raise ModelBlocksError(f"{len(table['slot'])} slots written, expected {len(slots)}")
        frequencies = []
        for index, (code, level) in enumerate(slots):
            if round(table["table_code"][index]) != code or abs(table["table_vctrl"][index] - level) > 1e-6:
                raise ModelBlocksError(f"slot {index} holds the wrong code or vctrl")
            period = measure.first_period(rises, falls, table["table_start"][index], table["table_stop"][index])
            frequencies.append(0.0 if period is None else 1 / period)
    except measure.MeasureError as error:
        raise ModelBlocksError(str(error)) from None
    return frequencies


def scheduled_frequencies(runner, name, slots, fmin, waits, seed, tolerate_short):
    """Frequencies of (code, vctrl) slots from one scheduled transient, 0 where a slot held no period."""
    codes = [code for code, _ in slots]
    levels = [level for _, level in slots]
    runner.run(name, "vco_bands.sp", {"slot_code": codes, "slot_vctrl": levels, "slot_settle": waits,
                                      "slot_fmin": fmin}, seed)
    try:
        frequencies = slot_frequencies(runner.folder / name, slots, runner.setting.vdd)
    except ModelBlocksError as error:
        raise ModelBlocksError(f"{name}: {error}") from None
    short = [index for index, frequency in enumerate(frequencies) if not frequency > 0]
    if short and not tolerate_short:
        raise ModelBlocksError(f"{name}: no whole vco_out period in slots {short}")
    return frequencies


def vco_table(runner, name, points, estimates, settle, seed=None):
    """Band frequencies (codes x points) from one scheduled transient.

    settle gives the wait after a change of code and after a change of vctrl alone. A slot
    that held no whole period, because the band runs slower than its estimate, is run again
    with room for half the lowest frequency found.
    """
    code_settle, vctrl_settle = settle
    slots = [(code, level) for code in range(CODES) for level in points]
    waits = [vctrl_settle if index and slots[index][0] == slots[index - 1][0] else code_settle
             for index in range(len(slots))]
    fmin = [estimates[code][index] for code in range(CODES) for index in range(len(points))]
    frequencies = scheduled_frequencies(runner, name, slots, fmin, waits, seed, tolerate_short=True)

    short = [index for index, frequency in enumerate(frequencies) if not frequency > 0]
    if short:
        found = [frequency for frequency in frequencies if frequency > 0]
        slowest = min(found) if found else FLOOR_HZ
        again = scheduled_frequencies(runner, f"{name}_again", [slots[index] for index in short],
                                      [RETRY_MARGIN * slowest] * len(short), [code_settle] * len(short),
                                      seed, tolerate_short=False)
        for index, frequency in zip(short, again):
            frequencies[index] = frequency

    bands = [[0.0] * len(points) for _ in range(CODES)]
    for index, frequency in enumerate(frequencies):
        code, column = divmod(index, len(points))
        if not frequency > 0:
            raise ModelBlocksError(f"{name}: no frequency for code {code} at vctrl {points[column]:.2f} V")
        bands[code][column] = frequency
    return bands


def pump_table(runner, name, points, bits, seed=None):
    """UP and DN current magnitudes (bits x points) from DC sweeps of vctrl."""
    step = points[1] - points[0] if len(points) > 1 else 0.1
    if any(abs(points[index] - (points[0] + index * step)) > 1e-9 for index in range(len(points))):
        raise ModelBlocksError(f"{name}: pump points {points} are not evenly spaced")
    bit_on = [1 if bit in bits else 0 for bit in range(BITS)]
    runner.run(name, "pump_currents.sp", {"pump_bit_on": bit_on, "pump_sweep": [points[0], points[-1], step]}, seed)
    result = {"up": [], "dn": []}
    for direction, sign in (("up", 1.0), ("dn", -1.0)):
        for bit in bits:
            table = runner.table(name, f"pump_{direction}_{bit}.dat", ["v-sweep", "current"])
            if len(table["current"]) != len(points) or any(
                    abs(level - point) > 1e-6 for level, point in zip(table["v-sweep"], points)):
                raise ModelBlocksError(f"{name}: {direction} bit {bit} swept {table['v-sweep']}, expected {points}")
            if any(sign * current <= 0 for current in table["current"]):
                raise ModelBlocksError(f"{name}: {direction} bit {bit} current has the wrong sign {table['current']}")
            result[direction].append([abs(current) for current in table["current"]])
    return result["up"], result["dn"]


def pfd_reset(runner):
    text = runner.run("pfd_reset", "pfd_reset.sp")
    widths = printed("pfd_reset", text, ["up_width_1", "up_width_2", "dn_width_1", "dn_width_2"])
    if any(not 0 < width < 5e-9 for width in widths.values()):
        raise ModelBlocksError(f"pfd_reset: pulse widths {widths} outside 0 to 5 ns")
    return sum(widths.values()) / len(widths)


def loop_filter(runner):
    runner.run("loop_filter", "loop_filter.sp", {"filter_freq": list(FILTER_FREQUENCIES)})
    admittances = []
    for index in range(len(FILTER_FREQUENCIES)):
        table = runner.table("loop_filter", f"loop_filter_{index}.dat", ["admittance_re", "admittance_im"])
        admittances.append(complex(table["admittance_re"][0], table["admittance_im"][0]))
    return solve_filter(FILTER_FREQUENCIES, admittances)


def hold_level(runner):
    text = runner.run("hold_level", "hold_level.sp")
    levels = printed("hold_level", text, ["hold_vctrl_v", "hold_vc1_v"])
    return levels["hold_vctrl_v"], levels["hold_vc1_v"]


def characterise(setting, samples=MISMATCH_SAMPLES, report=print):
    runner = Runner(setting)

    # Nominal tables
    estimates = [[nominal_estimate(code, level) for level in VCTRL_POINTS] for code in range(CODES)]
    bands = vco_table(runner, "vco_bands", VCTRL_POINTS, estimates, SETTLE)
    pump_up, pump_dn = pump_table(runner, "pump_currents", PUMP_POINTS, range(BITS))

    # Scalars
    reset = pfd_reset(runner)
    resistance, c1, c2 = loop_filter(runner)
    hold_vctrl, hold_vc1 = hold_level(runner)

    # Mismatch samples
    column = VCTRL_POINTS.index(MISMATCH_VCTRL)
    nominal_band = [row[column] for row in bands]
    pump_column = PUMP_POINTS.index(MISMATCH_VCTRL)
    sample_bands, sample_up, sample_dn = [], [], []
    for seed in range(1, samples + 1):
        sample_estimates = [[MISMATCH_MARGIN * frequency] for frequency in nominal_band]
        table = vco_table(runner, f"vco_bands_seed{seed}", [MISMATCH_VCTRL], sample_estimates, SETTLE, seed)
        sample_bands.append([row[0] for row in table])
        up, dn = pump_table(runner, f"pump_currents_seed{seed}", [MISMATCH_VCTRL], [MISMATCH_BIT], seed)
        sample_up.append(up[0][0])
        sample_dn.append(dn[0][0])
    sigma_ring, sigma_step = band_spread(sample_bands, nominal_band)

    parameters = Parameters(
        corner=setting.corner, vdd=setting.vdd,
        vctrl_points=list(VCTRL_POINTS), bands=bands,
        pump_points=list(PUMP_POINTS), pump_up=pump_up, pump_dn=pump_dn,
        scalars={"pfd_reset_s": reset, "filter_r_ohm": resistance, "filter_c1_f": c1, "filter_c2_f": c2,
                 "hold_v": (hold_vctrl + hold_vc1) / 2,
                 "sigma_ring": sigma_ring, "sigma_step": sigma_step,
                 "sigma_up": relative_spread(sample_up, pump_up[MISMATCH_BIT][pump_column]),
                 "sigma_dn": relative_spread(sample_dn, pump_dn[MISMATCH_BIT][pump_column])},
        mismatch_samples=samples)
    check_parameters(parameters)

    total = sum(runner.cpu_seconds.values())
    report(f"block runs at {setting.corner}: {len(runner.cpu_seconds)} ngspice runs, {total:.1f} s of CPU")
    for name, seconds in runner.cpu_seconds.items():
        report(f"  {name}: {seconds:.1f} s")
    report(f"hold level: vctrl {hold_vctrl:.6f} V, vc1 {hold_vc1:.6f} V")
    return parameters


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m shale_lock.model_blocks OUTFILE", file=sys.stderr)
        return 2
    try:
        setting = setting_from_environment()
        parameters = characterise(setting)
        write_parameters(argv[0], parameters)
    except ModelBlocksError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in SCALARS:
        print(f"{name} = {_number(parameters.scalars[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
