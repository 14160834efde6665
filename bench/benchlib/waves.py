"""Edges, pulses and integrals of sampled waves"""

import numpy as np

from benchlib import MeasureError


def crossings(time, value, level, rising=True):
    """Linearly interpolated times where value crosses level in one direction.

    A sample exactly on the level belongs to neither side, so a wave that
    passes through the level crosses once, at that sample, and one that only
    touches it and turns back does not cross at all.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"{time.size} time points against {value.size} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the wave holds a value that is not finite")
    side = np.sign(value - level)
    known = np.nonzero(side)[0]
    before, after = side[known[:-1]], side[known[1:]]
    turns = (before < 0) & (after > 0) if rising else (before > 0) & (after < 0)
    index = known[:-1][turns]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(time, value, level, start, stop, name="the signal"):
    """The (rise, fall) pairs of the high pulses of a wave inside start..stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform does not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    if np.interp(start, time, value) > level or np.interp(stop, time, value) > level:
        raise MeasureError(f"a pulse of {name} is cut by the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    inside = (time >= start) & (time <= stop)
    rises = crossings(time[inside], value[inside], level, rising=True)
    falls = crossings(time[inside], value[inside], level, rising=False)
    if len(rises) != len(falls) or np.any(falls < rises):
        raise MeasureError(f"the edges of {name} do not pair up between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return list(zip(rises, falls))


def one_pulse(time, value, level, start, stop, name):
    found = pulses(time, value, level, start, stop, name)
    if len(found) != 1:
        raise MeasureError(f"{name} has {len(found)} pulses between {start * 1e9:.2f} "
                           f"and {stop * 1e9:.2f} ns, not one")
    return found[0]


def overlap(first, second):
    """Time that both pulses are high, negative when they miss each other."""
    return min(first[1], second[1]) - max(first[0], second[0])


def integral(time, value, start, stop):
    """Trapezoidal integral of value over start..stop."""
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveform does not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def first_after(edges, when):
    later = np.asarray(edges)[np.asarray(edges) > when]
    if len(later) == 0:
        raise MeasureError(f"no edge after {when * 1e9:.3f} ns")
    return float(later[0])


def last_before(edges, when):
    earlier = np.asarray(edges)[np.asarray(edges) < when]
    if len(earlier) == 0:
        raise MeasureError(f"no edge before {when * 1e9:.3f} ns")
    return float(earlier[-1])
