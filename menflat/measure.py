"""Waveform measurements"""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name, with time first."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no samples")
    header = [word.lower() for word in lines[0].split()]
    wanted = ["time", *[name.lower() for name in names]]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, header.index(name)] for name in wanted}


def crossings(time, value, level, edge="rise"):
    """Interpolated times at which value crosses level, rising or falling."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("crossings need two equal arrays of two samples or more")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge is rise or fall, not {edge}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start, stop):
    """Mean frequency from the rising crossings between start and stop, over whole cycles."""
    edges = crossings(time, value, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"fewer than three rising edges between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def differential_frequency(time, plus, minus, start, stop):
    """Frequency of a differential signal from its zero crossings."""
    return frequency(time, np.asarray(plus) - np.asarray(minus), 0.0, start, stop)


def cycles_between(edges, start, stop):
    """Count of edges in the half-open window (start, stop]."""
    edges = np.asarray(edges)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def divide_ratios(fast_edges, slow_edges):
    """Fast edges counted in each period of the slow clock."""
    slow_edges = np.asarray(slow_edges)
    if len(slow_edges) < 2:
        raise MeasureError("fewer than two edges of the divided clock")
    return [cycles_between(fast_edges, a, b) for a, b in zip(slow_edges[:-1], slow_edges[1:])]


def slope(x, y, at):
    """dy/dx at x = at from the two samples that bracket it most closely (central difference)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    below, above = x[x < at], x[x > at]
    if not len(below) or not len(above):
        raise MeasureError(f"no samples on both sides of {at:g}")
    low, high = np.nonzero(x == below[-1])[0][0], np.nonzero(x == above[0])[0][0]
    return (y[high] - y[low]) / (x[high] - x[low])


def spread_ratio(values):
    """Largest over smallest magnitude."""
    values = np.abs(np.asarray(values, float))
    if not len(values) or np.any(values == 0):
        raise MeasureError("a spread needs values that are all non-zero")
    return float(values.max() / values.min())


def band_overlap(spans):
    """Smallest overlap of bands adjacent in code, each span (low, high); positive means they overlap."""
    spans = [(min(span), max(span)) for span in spans]
    if len(spans) < 2:
        raise MeasureError("an overlap needs two bands or more")
    return min(min(a[1], b[1]) - max(a[0], b[0]) for a, b in zip(spans[:-1], spans[1:]))


def phase_errors(reference_edges, feedback_edges):
    """Feedback edge time less reference edge time, for each reference edge with a feedback edge within half a period.

    Returns (times of the reference edges, errors). Positive error: feedback late."""
    reference_edges, feedback_edges = np.asarray(reference_edges), np.asarray(feedback_edges)
    if len(reference_edges) < 2 or not len(feedback_edges):
        raise MeasureError("phase errors need two reference edges and a feedback edge")
    half = np.median(np.diff(reference_edges)) / 2
    times, errors = [], []
    for edge in reference_edges:
        nearest = feedback_edges[np.argmin(np.abs(feedback_edges - edge))]
        if abs(nearest - edge) < half:
            times.append(edge)
            errors.append(nearest - edge)
    return np.array(times), np.array(errors)


def average_power(time, current, volts, start, stop):
    """Power drawn from a source between start and stop; ngspice gives a source's current as negative when it delivers."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    charge = np.trapezoid(current[window], time[window])
    return -volts * charge / (time[window][-1] - time[window][0])


def worst(values, key=abs):
    """The value with the largest key; ties keep the first."""
    values = list(values)
    if not values or any(not math.isfinite(value) for value in values):
        raise MeasureError("no finite values to choose a worst from")
    return max(values, key=key)
