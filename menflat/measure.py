"""Waveform measurements"""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, names, until=None):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name, with time first.

    A table that ends before until, the run's stop time, is cut and fails."""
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
    if until is not None and data[-1, 0] < until * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {data[-1, 0]:.4g} s, before the run's stop at {until:.4g} s")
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
    """Fast cycles in each period of the slow clock, rounded from the fast clock's phase at the slow edges.

    Counting the fast edges between two slow edges reads 33 and 31 for a true 32 when a fast edge sits within a few
    ps of a slow one and the divider's delay drifts; the phase, interpolated between fast edges, does not."""
    fast_edges, slow_edges = np.asarray(fast_edges, float), np.asarray(slow_edges, float)
    if len(slow_edges) < 2:
        raise MeasureError("fewer than two edges of the divided clock")
    if len(fast_edges) < 2 or slow_edges[0] < fast_edges[0] or slow_edges[-1] > fast_edges[-1]:
        raise MeasureError("the divided clock's edges fall outside the fast clock's edges")
    phase = np.interp(slow_edges, fast_edges, np.arange(len(fast_edges)))
    return [int(round(cycles)) for cycles in np.diff(phase)]


def half_periods(fast_edges, rising, falling):
    """Fast cycles from each edge of a divided clock to its next edge of either sense, whether the edges alternate
    rise and fall, and the largest distance of a half period from its whole number of cycles. For a chain of
    divide-by-2 stages each half period is one period of the stage ahead, so three edges, one and a half periods
    of the divided clock, already show a whole period; a last stage whose rise and fall delays differ moves each
    half by their difference, and a half reads right while that stays under half a fast cycle."""
    rising, falling = np.asarray(rising, float), np.asarray(falling, float)
    edges = np.concatenate([rising, falling])
    senses = np.concatenate([np.ones(len(rising), bool), np.zeros(len(falling), bool)])
    order = np.argsort(edges, kind="stable")
    edges, senses = edges[order], senses[order]
    alternate = bool(np.all(senses[1:] != senses[:-1]))
    fast_edges = np.asarray(fast_edges, float)
    halves = divide_ratios(fast_edges, edges)
    cycles = np.diff(np.interp(edges, fast_edges, np.arange(len(fast_edges))))
    offset = float(np.max(np.abs(cycles - np.round(cycles)))) if len(cycles) else 0.0
    return halves, alternate, offset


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
    """Largest over smallest magnitude, of values that all have one sign."""
    values = np.asarray(values, float)
    if not len(values) or np.any(values == 0) or not np.all(np.isfinite(values)):
        raise MeasureError("a spread needs values that are all finite and non-zero")
    if np.any(values > 0) and np.any(values < 0):
        raise MeasureError(f"values of both signs, from {values.min():.4g} to {values.max():.4g}, have no spread ratio")
    values = np.abs(values)
    return float(values.max() / values.min())


def band_overlap(spans):
    """Smallest overlap of bands adjacent in code, each span (low, high); positive means they overlap."""
    spans = [(min(span), max(span)) for span in spans]
    if len(spans) < 2:
        raise MeasureError("an overlap needs two bands or more")
    return min(min(a[1], b[1]) - max(a[0], b[0]) for a, b in zip(spans[:-1], spans[1:]))


def paired_errors(reference_edges, feedback_edges, release):
    """Feedback edge time less reference edge time, each edge paired by its order.

    The dividers are released so that the first feedback edge after release answers the first reference edge, and
    every later feedback edge the next one. Every reference edge must have its feedback edge and no feedback edge
    may be left over. Returns (reference edge times, errors); a positive error is feedback late."""
    reference_edges, feedback_edges = np.asarray(reference_edges, float), np.asarray(feedback_edges, float)
    feedback_edges = feedback_edges[feedback_edges > release]
    if len(reference_edges) < 2:
        raise MeasureError("phase errors need two reference edges or more")
    if len(feedback_edges) < len(reference_edges):
        missing = len(reference_edges) - len(feedback_edges)
        raise MeasureError(f"{missing} of {len(reference_edges)} reference edges have no feedback edge "
                           f"(the last feedback edge is at {feedback_edges[-1] if len(feedback_edges) else release:.4g} s)")
    if len(feedback_edges) > len(reference_edges):
        extra = len(feedback_edges) - len(reference_edges)
        raise MeasureError(f"{extra} feedback edges more than the {len(reference_edges)} reference edges")
    return reference_edges, feedback_edges - reference_edges


def lock_error_pct(errors, last=16, least_initial=300e-12):
    """Largest error over the last cycles as a share of the first error, which must be large enough to judge."""
    errors = np.asarray(errors, float)
    if len(errors) < last + 1:
        raise MeasureError(f"{len(errors)} phase errors, fewer than the {last + 1} needed")
    if abs(errors[0]) < least_initial:
        raise MeasureError(f"initial phase error {errors[0] * 1e12:.0f} ps is under {least_initial * 1e12:.0f} ps")
    return 100 * float(np.max(np.abs(errors[-last:]))) / abs(errors[0])


def window_mean(time, value, start, stop):
    """Time average of a sampled value between start and stop."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the samples")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([np.interp([start], time, value), value[inside], np.interp([stop], time, value)])
    return float(np.trapezoid(values, times) / (stop - start))


def correction_sign(moved, needed, kvco, floor):
    """1 when tune moved by floor or more in the direction that moves frequency the needed way, else 0."""
    if not all(math.isfinite(value) for value in (moved, needed, kvco)) or kvco == 0 or needed == 0:
        raise MeasureError("a correction needs a finite tune movement, a needed direction and a non-zero Kvco")
    if abs(moved) < floor:
        return 0
    return int(np.sign(moved) * np.sign(kvco) == np.sign(needed))


def steady_swing(time, value, start, stop, floor, parts=4, least_share=0.8, most_growth=0.01):
    """Smallest peak-to-peak swing over equal parts of a window.

    A swing under floor fails, and so does one that decays or one whose last part is still more than most_growth
    above its first."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    bounds = np.linspace(start, stop, parts + 1)
    swings = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        inside = value[(time >= low) & (time <= high)]
        if len(inside) < 4:
            raise MeasureError(f"too few samples between {low:.4g} and {high:.4g} s for a swing")
        swings.append(float(inside.max() - inside.min()))
    if min(swings) < floor:
        raise MeasureError(f"swing {min(swings):.3g} V between {start:.4g} and {stop:.4g} s is under {floor:g} V")
    if swings[-1] < least_share * swings[0]:
        raise MeasureError(f"swing decays from {swings[0]:.3g} to {swings[-1]:.3g} V between {start:.4g} and {stop:.4g} s")
    if swings[-1] > (1 + most_growth) * swings[0]:
        raise MeasureError(f"swing still grows from {swings[0]:.4g} to {swings[-1]:.4g} V between {start:.4g} and "
                           f"{stop:.4g} s, more than {100 * most_growth:g}%")
    return min(swings)


def cycle_swings(time, value):
    """Peak-to-peak of each whole cycle between rising zero crossings, with the time at which the cycle ends."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    edges = crossings(time, value, 0.0)
    if len(edges) < 3:
        raise MeasureError("fewer than three rising zero crossings for cycle swings")
    index = np.searchsorted(time, edges)
    swings = [float(value[low:high].max() - value[low:high].min()) for low, high in zip(index[:-1], index[1:])]
    return edges[1:], np.array(swings)


def swing_settling(time, value, final_start, final_stop, share=0.01):
    """Time from which every cycle's swing stays within share of the mean swing over the final window, and that
    mean. A final window whose own cycles stray by more than share fails, since it holds no final value."""
    ends, swings = cycle_swings(time, value)
    final = (ends > final_start) & (ends <= final_stop)
    if np.count_nonzero(final) < 4:
        raise MeasureError(f"fewer than four cycles between {final_start:.4g} and {final_stop:.4g} s")
    level = float(np.mean(swings[final]))
    away = np.abs(swings / level - 1) > share
    if np.any(away[final]):
        raise MeasureError(f"the swing moves by more than {100 * share:g}% between {final_start:.4g} and "
                           f"{final_stop:.4g} s, so it has no final value")
    late = np.nonzero(away & (ends <= final_stop))[0]
    if not len(late):
        raise MeasureError("the swing is within its final value from the first cycle, so the run shows no start")
    return float(ends[late[-1]]), level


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
