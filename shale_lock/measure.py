import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


class MeasureError(Exception):
    """A waveform file or a measurement that cannot give a valid figure."""


# FILE READING

def read_columns(path, names):
    """Return {name: array} for the asked names of a wrdata file.

    The file must be written with wr_singlescale and wr_vecnames, so its first
    line holds the vector names, starting with time.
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
    if header[0] != "time":
        raise MeasureError(f"{path}: header must start with time, found {header[0]!r}")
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
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows)
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise MeasureError(f"{path}: time does not increase after t = {time[bad]:.6g} s")

    columns = {"time": time}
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
