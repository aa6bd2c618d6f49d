import math
import os
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


class MeasureError(Exception):
    """A waveform file or a measurement that cannot give a valid figure."""


# RUN SETTING

def signoff_run(environment=os.environ):
    """The run folder and supply that signoff gives a post script."""
    try:
        return Path(environment["SIGNOFF_DIR"]), float(environment["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})") from None


# FILE READING

def read_columns(path, names, scale="time", least_rows=2):
    """Return {name: array} for the asked names of a wrdata file.

    The file must be written with wr_singlescale and wr_vecnames, so its first
    line holds the vector names, starting with the scale, which must increase.
    A table of slots may hold a single row, a trace needs at least two.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        text = path.read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read as text ({error})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0][1]
    if header[0] != scale:
        raise MeasureError(f"{path}: header must start with {scale}, found {header[0]!r}")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated name in header {header}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in header {header}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if len(rows) < max(least_rows, 1):
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {max(least_rows, 1)} needed")

    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise MeasureError(f"{path}: {scale} does not increase after {scale} = {data[bad, 0]:.6g}")

    columns = {scale: data[:, 0]}
    for name in names:
        columns[name] = data[:, header.index(name)]
    return columns


# EDGES

def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal differ in shape ({t.shape} and {v.shape})")
    if len(t) < 2:
        raise MeasureError("a trace needs at least 2 points")
    return t, v


HYSTERESIS = 0.1  # of the level, each side


def crossings(t, v, level, edge):
    """Interpolated times where v crosses level, rising or falling.

    An edge counts once v has gone from below level - h to above level + h
    (the reverse for falling), with h a tenth of the level, so a glitch
    through the level on a slow edge is not an edge. Its time is the last
    crossing of the level before it reaches the far threshold.
    """
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = _check_trace(t, v)
    if edge == "fall":
        v, level = -v, -level
    band = HYSTERESIS * abs(level)

    # Last definite side of the band at every sample: -1 below, +1 above, 0 before either
    side = np.where(v >= level + band, 1, np.where(v <= level - band, -1, 0))
    known = np.nonzero(side)[0]
    if len(known) == 0:
        return np.array([])
    filled = side[known[np.maximum(np.searchsorted(known, np.arange(len(v)), "right") - 1, 0)]]
    filled[:known[0]] = 0
    arrivals = np.nonzero((filled[:-1] == -1) & (filled[1:] == 1))[0] + 1

    # A sample exactly at the level counts as above it
    above = v >= level
    raw = np.nonzero(~above[:-1] & above[1:])[0]
    index = raw[np.searchsorted(raw, arrivals, "left") - 1]

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(t, v, level, edge):
    """Time of the first crossing, or MeasureError when there is none."""
    times = crossings(t, v, level, edge)
    if len(times) == 0:
        raise MeasureError(f"signal never crosses {level:.6g} ({edge})")
    return float(times[0])


def _in_window(times, t_start, t_stop):
    if not t_stop > t_start:
        raise MeasureError(f"empty window {t_start:.6g} to {t_stop:.6g} s")
    return times[(times >= t_start) & (times <= t_stop)]


def mean_period(t, v, level, t_start, t_stop):
    """Mean period from the rising crossings inside the window."""
    edges = _in_window(crossings(t, v, level, "rise"), t_start, t_stop)
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising edges in the window, at least 3 needed")
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def phase_offset(t, ref, fb, level, t_start, t_stop):
    """Mean time from each ref rising edge to the nearest fb rising edge.

    Every fb edge inside the window is paired with the nearest ref edge of the
    whole trace. The result is positive when fb is late.
    """
    ref_edges = crossings(t, ref, level, "rise")
    fb_edges = _in_window(crossings(t, fb, level, "rise"), t_start, t_stop)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise MeasureError(f"no edge pairs ({len(ref_edges)} ref, {len(fb_edges)} fb in the window)")

    nearest = np.abs(fb_edges[:, None] - ref_edges[None, :]).argmin(axis=1)
    return float(np.mean(fb_edges - ref_edges[nearest]))


def figure_window_end(t, en, lock, level, settle, deadline):
    """End of the figure window: settle after lock first rises or deadline after en.

    Times are relative to the first rise of en, and the earlier end is taken.
    The trace must reach that end.
    """
    t, en = _check_trace(t, en)
    t, lock = _check_trace(t, lock)
    start = first_crossing(t, en, level, "rise")
    end = start + deadline
    rises = crossings(t, lock, level, "rise")
    rises = rises[rises > start]
    if len(rises):
        end = min(end, float(rises[0]) + settle)
    if end > t[-1]:
        raise MeasureError(f"the trace ends at {t[-1]:.6g} s, before the window's end at {end:.6g} s")
    return end


def lock_time(t, en, lock, level, until=None):
    """Time from the first rise of en to the last rise of lock up to until.

    Returns None when lock is low at until (the end of the trace by default).
    """
    t, en = _check_trace(t, en)
    t, lock = _check_trace(t, lock)
    start = first_crossing(t, en, level, "rise")
    if until is None:
        until = t[-1]
    if not t[0] <= until <= t[-1]:
        raise MeasureError(f"{until:.6g} s is outside the trace ({t[0]:.6g} to {t[-1]:.6g} s)")
    if np.interp(until, t, lock) < level:
        return None

    rises = crossings(t, lock, level, "rise")
    rises = rises[rises <= until]
    if len(rises) == 0:
        raise MeasureError("lock is high but never rose")
    if rises[-1] < start:
        raise MeasureError("lock rose before en and stayed high")
    return float(rises[-1] - start)


# WINDOW STATISTICS

def _window_samples(t, v, t_start, t_stop):
    t, v = _check_trace(t, v)
    if not t_stop > t_start:
        raise MeasureError(f"empty window {t_start:.6g} to {t_stop:.6g} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window {t_start:.6g} to {t_stop:.6g} s is outside the trace "
                           f"({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return times, values


def window_mean(t, v, t_start, t_stop):
    """Time-weighted mean over the window.

    ngspice steps are uneven, so samples are weighted by the trapezoidal rule
    rather than counted.
    """
    times, values = _window_samples(t, v, t_start, t_stop)
    return float(np.trapezoid(values, times) / (t_stop - t_start))


def peak_to_peak(t, v, t_start, t_stop):
    """Largest minus smallest value over the window."""
    _, values = _window_samples(t, v, t_start, t_stop)
    return float(values.max() - values.min())


# VCO BANDS

def band_overlap(f_low, f_high, bands=16):
    """Least overlap of adjacent bands over the narrower span.

    f_low[k] and f_high[k] are band k's frequencies at the low and the high end
    of the control range.
    """
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != (bands,) or f_high.shape != (bands,):
        raise MeasureError(f"need {bands} bands, got {f_low.shape} and {f_high.shape}")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high))):
        raise MeasureError("non-finite band frequency")
    span = f_high - f_low
    if np.any(span <= 0):
        raise MeasureError(f"band {int(np.argmax(span <= 0))} has a span of zero or less")

    overlap = (f_high[:-1] - f_low[1:]) / np.minimum(span[:-1], span[1:])
    return float(overlap.min())


def whole_periods(rises, start, stop, periods=1):
    """First rising edge after start and the edge the given number of periods later.

    Returns None when the later edge does not come before stop, because the
    slot held fewer whole periods.
    """
    rises = np.sort(np.asarray(rises, dtype=float))
    if periods < 1:
        raise MeasureError(f"{periods} periods asked, at least 1 needed")
    if not stop > start:
        raise MeasureError(f"empty slot {start:.6g} to {stop:.6g} s")
    later = rises[rises > start]
    if len(later) <= periods or not later[periods] < stop:
        return None
    return float(later[0]), float(later[periods])


def slot_frequency(rises, start, stop, periods=1):
    """Frequency over whole periods from the first rising edge in a slot."""
    edges = whole_periods(rises, start, stop, periods)
    if edges is None:
        raise MeasureError(f"no {periods} whole periods between {start:.6g} and {stop:.6g} s")
    first, last = edges
    return periods / (last - first)


def first_period(rises, falls, start, stop):
    """The first whole period after start, rise to rise or fall to fall, whichever ends first.

    A slot then needs 1.5 periods at most. Returns None when neither ends before stop.
    """
    found = [edges for edges in (whole_periods(rises, start, stop), whole_periods(falls, start, stop))
             if edges is not None]
    if not found:
        return None
    first, last = min(found, key=lambda edges: edges[1])
    return last - first


def band_ends(codes, levels, frequencies, low, high, bands=16):
    """Every band's frequency at the low and the high end of the control range.

    The slots hold each code exactly once at each end. Slots at other levels
    are left out.
    """
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if not codes.shape == levels.shape == frequencies.shape:
        raise MeasureError(f"slot tables differ in length ({codes.shape}, {levels.shape}, {frequencies.shape})")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("a band frequency is not a positive number")
    ends = []
    for level in (low, high):
        column = np.zeros(bands)
        for code in range(bands):
            slots = np.nonzero((np.abs(codes - code) < 1e-6) & (np.abs(levels - level) < 1e-6))[0]
            if len(slots) != 1:
                raise MeasureError(f"code {code} at {level:.3f} V is held by {len(slots)} slots, expected 1")
            column[code] = frequencies[slots[0]]
        ends.append(column)
    return ends[0], ends[1]


def band_step_max(f_low, f_high):
    """Largest step between adjacent bands, at either end of the control range."""
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != f_high.shape or f_low.ndim != 1 or len(f_low) < 2:
        raise MeasureError(f"band ends of shapes {f_low.shape} and {f_high.shape}")
    return float(max(np.abs(np.diff(f_low)).max(), np.abs(np.diff(f_high)).max()))


def control_gain(f_below, v_below, f_above, v_above):
    """Frequency change over the change of vctrl, or of the supply, between two points of one band."""
    if not v_above > v_below:
        raise MeasureError(f"gain points at {v_below:.6g} and {v_above:.6g} V are not in order")
    return (f_above - f_below) / (v_above - v_below)


def frequency_at(f_below, v_below, f_above, v_above, vctrl):
    """A band's frequency at vctrl, on the line through two of its points."""
    return f_below + control_gain(f_below, v_below, f_above, v_above) * (vctrl - v_below)


def step_room(gain, step_max, room_v):
    """The band step that room_v either side of mid-rail covers, and what the largest step leaves of it."""
    room = 2 * room_v * gain
    return room, room - step_max


# DRIFT AND SUPPLY

def signoff_temperature(environment=os.environ):
    """The corner temperature that signoff gives a post script, in C."""
    try:
        return float(environment["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"SIGNOFF_TEMP must be set ({error})") from None


def search_band(f_mid, f_low, f_high, target, bands=16):
    """The band that calibration's search picks for target, from band frequencies at mid-rail.

    Bit by bit from the top, a bit stays set while the count is not over the
    target. Band k+1 is then counted too, and the nearer of k and k+1 is kept,
    k on a tie, except that band 15 has no k+1. f_mid maps a code to its
    frequency at mid-rail. A code left out of it is decided from its band ends,
    which raises where the target lies between them.
    """
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != (bands,) or f_high.shape != (bands,):
        raise MeasureError(f"need {bands} band ends, got {f_low.shape} and {f_high.shape}")

    def over(code):
        if code in f_mid:
            return f_mid[code] > target
        if f_low[code] > target:
            return True
        if f_high[code] <= target:
            return False
        raise MeasureError(f"code {code} was not counted at mid-rail, and its span holds the target")

    def distance(code):
        if code not in f_mid:
            raise MeasureError(f"code {code} was not counted at mid-rail, and the search compares it")
        return abs(f_mid[code] - target)

    kept = 0
    for bit in reversed(range(bands.bit_length() - 1)):
        trial = kept | (1 << bit)
        if not over(trial):
            kept = trial
    if kept == bands - 1:
        return kept
    return kept if distance(kept) <= distance(kept + 1) else kept + 1


def lock_vctrl(points, target):
    """vctrl at which a band reaches target, on the lines through its (vctrl, frequency) points.

    The points must rise in both vctrl and frequency, and hold the target.
    """
    points = sorted(points)
    levels = np.array([level for level, _ in points])
    frequencies = np.array([frequency for _, frequency in points])
    if len(points) < 2 or np.any(np.diff(levels) <= 0):
        raise MeasureError(f"need two or more points at distinct vctrl, got {points}")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError(f"band frequencies {frequencies} do not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasureError(f"{target:.6g} Hz lies outside the band's {frequencies[0]:.6g} to {frequencies[-1]:.6g} Hz")
    return float(np.interp(target, frequencies, levels))


def drift_plan(corner, low=-40.0, high=85.0, step_most=12.5):
    """Far end of the temperature range from the corner, and the equal steps toward it.

    Returns (end, steps, step), step signed and at most step_most in size.
    """
    if not low <= corner <= high:
        raise MeasureError(f"corner at {corner:g} C lies outside {low:g} to {high:g} C")
    end = high if high - corner > corner - low else low
    steps = math.ceil(round(abs(end - corner) / step_most, 9))
    if steps == 0:
        raise MeasureError(f"corner at {corner:g} C leaves no span to step")
    return end, steps, (end - corner) / steps


def reachable(f_at_low, f_at_high, target):
    """Whether a band spans target between its two ends of the control range."""
    return f_at_low <= target <= f_at_high


def drift_room(reach, step):
    """Temperature change over which every step from the corner on still reaches the target.

    reach[0] is the corner itself, reach[i] the step i away. The room ends at
    the last of the leading steps that reach, so a corner that does not reach
    has none.
    """
    if len(reach) == 0:
        raise MeasureError("no temperature step was run")
    held = 0
    for index, ok in enumerate(reach):
        if not ok:
            break
        held = index
    if not reach[0]:
        return 0.0
    return held * abs(step)


def relative_change_pct(before, after):
    """Change from before to after, in percent of before."""
    if not before > 0:
        raise MeasureError(f"reference value {before:.6g} is not positive")
    return 100 * (after / before - 1)


def temperature_moved(temperatures, voltages, least_mv_per_c=0.2):
    """Check that a diode's voltage at fixed current fell as each run warmed and rose as it cooled.

    A temperature change that did not reach the models leaves the voltage in
    place, which raises. The bound is under half the 0.54 to 0.56 mV a degree
    that vco_bands' probe diode moved at tt and slow.
    """
    for (t_a, v_a), (t_b, v_b) in zip(zip(temperatures, voltages), zip(temperatures[1:], voltages[1:])):
        if abs(t_b - t_a) < 1e-9:
            continue
        slope = (v_b - v_a) / (t_b - t_a)
        if not slope < -least_mv_per_c * 1e-3:
            raise MeasureError(f"probe diode moved {1e3 * (v_b - v_a):.3f} mV from {t_a:g} to {t_b:g} C, "
                               f"less than {least_mv_per_c} mV a degree the other way")


def least_capacitance(capacitances, count):
    """Smallest of count node capacitances, each of which must be positive."""
    capacitances = np.asarray(capacitances, dtype=float)
    if capacitances.shape != (count,):
        raise MeasureError(f"{capacitances.size} node capacitances, expected {count}")
    if not np.all(np.isfinite(capacitances)) or np.any(capacitances <= 0):
        raise MeasureError(f"node capacitances {capacitances} are not all positive")
    return float(capacitances.min())


def startup_time(t, en, out, level, before):
    """Time from the first rise of en to the first edge of out, which must come before before."""
    t, en = _check_trace(t, en)
    t, out = _check_trace(t, out)
    start = first_crossing(t, en, level, "rise")
    edges = np.concatenate((crossings(t, out, level, "rise"), crossings(t, out, level, "fall")))
    edges = edges[edges >= start]
    if len(edges) == 0 or not edges.min() < before:
        raise MeasureError(f"no edge of the output between en rising and {before:.6g} s")
    return float(edges.min() - start)


def transition_times(t, v, vdd, start, stop, low=0.1, high=0.9):
    """Rise and fall times between low and high fractions of vdd.

    The rise is the first whole one after start and the fall the first after
    it, and both must end by stop.
    """
    t, v = _check_trace(t, v)

    def first_after(level, edge, after):
        times = crossings(t, v, level * vdd, edge)
        times = times[times >= after]
        if len(times) == 0:
            raise MeasureError(f"no {edge} crossing of {level:.0%} of vdd after {after:.6g} s")
        return float(times[0])

    rise_low = first_after(low, "rise", start)
    rise_high = first_after(high, "rise", rise_low)
    fall_high = first_after(high, "fall", rise_high)
    fall_low = first_after(low, "fall", fall_high)
    if fall_low > stop:
        raise MeasureError(f"no whole rise and fall between {start:.6g} and {stop:.6g} s")
    return rise_high - rise_low, fall_low - fall_high


# SUPPLY STEP

def supply_step(t, v, nominal, depth, tolerance=1e-3):
    """Times of a supply step's down and up edges, where it crosses half its depth.

    The supply must cross nominal - depth / 2 once each way, stay within
    tolerance of nominal before the down edge and after the up edge, and hold
    nominal - depth within tolerance over the middle half of the low stretch.
    Samples within a quarter of the low stretch of either edge are not held
    to a level, and none may lie outside the two levels by more than tolerance.
    """
    t, v = _check_trace(t, v)
    if not depth > 4 * tolerance:
        raise MeasureError(f"a step of {depth:.6g} V is not four tolerances of {tolerance:.6g} V deep")
    middle = nominal - depth / 2
    below = v < middle
    changes = np.nonzero(below[1:] != below[:-1])[0]
    if below[0] or len(changes) != 2:
        raise MeasureError(f"the supply crosses {middle:.6g} V {len(changes)} times"
                           f"{' and starts below it' if below[0] else ''}; one step down and up crosses it twice")

    def at(i):
        return float(t[i] + (middle - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))

    down, up = at(changes[0]), at(changes[1])
    guard = (up - down) / 4
    before, after = t < down - guard, t > up + guard
    if not before.any() or not after.any():
        raise MeasureError("the trace holds no nominal supply before the step or after it")
    worst = float(np.abs(v[before | after] - nominal).max())
    if worst > tolerance:
        raise MeasureError(f"the supply is {1e3 * worst:.3f} mV off {nominal:.6g} V outside the step")
    low = window_mean(t, v, down + guard, up - guard)
    if abs(low - (nominal - depth)) > tolerance:
        raise MeasureError(f"the step holds {low:.6g} V, not {nominal - depth:.6g} V")
    if v.min() < nominal - depth - tolerance or v.max() > nominal + tolerance:
        raise MeasureError("the supply leaves the step's two levels")
    return down, up


def single_periods(rises, start, stop):
    """Each period between consecutive rising edges that both lie inside the window."""
    edges = _in_window(np.sort(np.asarray(rises, dtype=float)), start, stop)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising edges between {start:.6g} and {stop:.6g} s, at least 2 needed")
    return np.diff(edges)


def worst_period(periods, target):
    """The period farthest from target and its error over target (signed: positive when long)."""
    periods = np.asarray(periods, dtype=float)
    if len(periods) == 0:
        raise MeasureError("no period to judge")
    if not target > 0:
        raise MeasureError(f"target period {target:.6g} s is not positive")
    worst = float(periods[np.argmax(np.abs(periods - target))])
    return worst, (worst - target) / target


def cycle_count(rises, start, stop):
    """Cycles between start and stop, with the fractions at either end interpolated between edges."""
    rises = np.sort(np.asarray(rises, dtype=float))
    if not stop > start:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g} s")
    if len(rises) < 2 or not rises[0] <= start or not rises[-1] > stop:
        raise MeasureError(f"the edges do not reach past both ends of {start:.6g} to {stop:.6g} s")

    def phase(time):
        i = int(np.searchsorted(rises, time, "right")) - 1
        return i + (time - rises[i]) / (rises[i + 1] - rises[i])

    return float(phase(stop) - phase(start))


def reference_windows(ref_rises, start, stop, periods=8):
    """Consecutive windows of whole reference periods from the first rising edge at or after start.

    The last window ends at or before stop.
    """
    if periods < 1:
        raise MeasureError(f"{periods} periods a window asked, at least 1 needed")
    edges = _in_window(np.sort(np.asarray(ref_rises, dtype=float)), start, stop)
    windows = [(float(edges[k]), float(edges[k + periods])) for k in range(0, len(edges) - periods, periods)]
    if not windows:
        raise MeasureError(f"no window of {periods} reference periods between {start:.6g} and {stop:.6g} s")
    return windows


def low_time(t, v, level, t_start, t_stop):
    """Total time that v spends below level inside the window, linear between samples."""
    times, values = _window_samples(t, v, t_start, t_stop)
    a, b = values[:-1], values[1:]
    span = np.diff(times)
    share = np.where((a < level) & (b < level), 1.0, 0.0)
    crossing = (a < level) != (b < level)
    with np.errstate(divide="ignore", invalid="ignore"):
        part = np.where(a < level, (level - a) / (b - a), (b - level) / (b - a))
    share = np.where(crossing, part, share)
    return float(np.sum(share * span))
